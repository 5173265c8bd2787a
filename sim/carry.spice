SULCA core carry bench
* The core alone at its decoded pins, fed by the reference buffer and loaded at vtop by the
* output buffer, so the run starts awake.

* let Sparse take pivots down to 1e-18
* With the default of 1e-13 it reorders around small pivots, and the fill-in doubled every later
* factorisation (11200 against 5458 fill-ins at typical, levels within 5 nV).
.option pivtol=1e-18

.include sim/include/reference.spice
.include sim/include/logic_outputs.spice
.include build/xschem/bias.spice
.include build/xschem/refbuf.spice
.include build/xschem/outbuf.spice

* supplies through their source impedance
vsupply12 vdd12_source 0 {vdd}
rsupply12 vdd12_source vdd12 0.5
vsupply33 vdd33_source 0 {vddh}
rsupply33 vdd33_source vdd33 0.5

* bias and reference buffer, sensed at vref
xbias vdd33 vdd12 0 aen en33 en33b ibref ibout bias
xrefbuf vdd33 0 en33 en33b ibref vrefin vref vref vbot refbuf

* core under test
xcore vdd12 vdd33 0 vref vbot vtop arst
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ mid0 mid1 mid2 lsb0 lsb1 lsb2 core

* output buffer as the load of vtop, driving the line
xoutbuf vdd33 0 en33 en33b ibout vtop out out outbuf
xload out 0 cap_cmim w=36.5u l=36.5u

* decoded pins, awake from the operating point
.include sim/stimuli/carry.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vtop)
* The last level is read 1 ns before the closing code at 1.9 us, so the run stops there.
tran 0.1n 1.9u 0 5n
wrdata carry.dat v(vtop)
rusage time
.endc
.end
