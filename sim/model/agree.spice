* SULCA function sequence at the decoded pins
* The bench script includes this after the header and the cells, and reads agree.dat. The
* macro starts awake from the operating point, so the run skips the wake-up and line reset of
* the function bench and holds the same 32 codes.

.include sim/include/bench.spice
.include sim/include/drive.spice
.include spice/sulca.spice

* supplies through their source impedance
vsupply12 vdd12_source 0 {vdd}
rsupply12 vdd12_source vdd12 0.5
vsupply33 vdd33_source 0 {vddh}
rsupply33 vdd33_source vdd33 0.5

* decoded pins, awake from the operating point
.include sim/stimuli/agree.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(aen) v(arst) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
+ v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
+ v(mid0) v(mid1) v(mid2) v(lsb0) v(lsb1) v(lsb2)
* The last code is read 1 ns before the terminator at 1.9 us, so the run stops there.
tran 0.1n 1.9u 0 5n
wrdata agree.dat v(out) v(aen) v(arst) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5)
+ v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14)
+ v(mid0) v(mid1) v(mid2) v(lsb0) v(lsb1) v(lsb2)
rusage time
.endc
