SULCA 1.2 V rail rejection bench
* The macro is driven at its decoded pins, so the run starts awake and skips the 4 us wake-up.

.include sim/include/bench.spice
.include sim/include/drive.spice
.include spice/sulca.spice

* 20 mV tone at 5 MHz on the 1.2 V rail
vsupply12 vdd12_source 0 dc {vdd} sin({vdd} 20m 5meg)
rsupply12 vdd12_source vdd12 0.5
vsupply33 vdd33_source 0 {vddh}
rsupply33 vdd33_source vdd33 0.5

* decoded pins, awake from the operating point
.include sim/stimuli/spur.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
* The code-1023 window ends at 4.6 us, so the run stops there.
tran 0.1n 4.6u 0 5n
wrdata spur12.dat v(out)
rusage time
.endc
.end
