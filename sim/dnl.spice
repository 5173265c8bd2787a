SULCA major-carry bench
* The macro is driven at its decoded pins, so the run starts awake and skips the 4 us wake-up.

.include sim/include/bench.spice
.include sim/include/drive.spice
.include spice/sulca.spice

* supplies through their source impedance
vsupply12 vdd12_source 0 {vdd}
rsupply12 vdd12_source vdd12 0.5
vsupply33 vdd33_source 0 {vddh}
rsupply33 vdd33_source vdd33 0.5

* decoded pins, awake from the operating point
.include sim/stimuli/dnl.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
* The last level is read 1 ns before the closing code at 2.86 us, so the run stops there.
tran 0.1n 2.86u 0 5n
wrdata dnl.dat v(out)
rusage time
.endc
.end
