SULCA settling bench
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
.include sim/stimuli/settle.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdac.vref)
* The step is bounded at 0.5 ns, so the settling tail is resolved to 1/80 of the 40 ns limit.
* The last step is read up to the closing code at 0.9 us, so the run stops there.
tran 0.1n 0.9u 0 0.5n
wrdata settle.dat v(out) v(xdac.vref)
rusage time
.endc
.end
