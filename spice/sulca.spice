* SULCA top level

.subckt sulca vdd12 vdd33 vss vrefin out aen arst
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ mid0 mid1 mid2 lsb0 lsb1 lsb2

* bias and enable level shifter
xbias vdd33 vdd12 vss aen en33 en33b ibref ibout bias

* reference buffer, sensed at vref
xrefbuf vdd33 vss en33 en33b ibref vrefin vref vref vbot refbuf

* capacitor array
xcore vdd12 vdd33 vss vref vbot vtop arst
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ mid0 mid1 mid2 lsb0 lsb1 lsb2 core

* output buffer, sensed at out
xoutbuf vdd33 vss en33 en33b ibout vtop out out outbuf

.ends sulca
