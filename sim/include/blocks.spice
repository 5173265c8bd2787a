* SULCA blocks wired as the top level, with vtop reachable
* Driver inputs sit at rail levels for code 512 through 1k, as the logic cells would hold them.

xbias vdd33 vdd12 0 aen en33 en33b ibref ibout bias
xrefbuf vdd33 0 en33 en33b ibref vrefin vref vref vbot refbuf
xcore vdd12 vdd33 0 vref vbot vtop arst
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ mid0 mid1 mid2 lsb0 lsb1 lsb2 core
xoutbuf vdd33 0 en33 en33b ibout vtop out out outbuf

* code 512 and enable
raen vdd12 aen 1k
rarst arst 0 1k
rtherm0 vdd12 therm0 1k
rtherm1 vdd12 therm1 1k
rtherm2 vdd12 therm2 1k
rtherm3 vdd12 therm3 1k
rtherm4 vdd12 therm4 1k
rtherm5 vdd12 therm5 1k
rtherm6 vdd12 therm6 1k
rtherm7 vdd12 therm7 1k
rtherm8 therm8 0 1k
rtherm9 therm9 0 1k
rtherm10 therm10 0 1k
rtherm11 therm11 0 1k
rtherm12 therm12 0 1k
rtherm13 therm13 0 1k
rtherm14 therm14 0 1k
rmid0 mid0 0 1k
rmid1 mid1 0 1k
rmid2 mid2 0 1k
rlsb0 lsb0 0 1k
rlsb1 lsb1 0 1k
rlsb2 lsb2 0 1k
