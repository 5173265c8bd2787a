SULCA 3.3 V rail rejection bench
* The macro is driven at its decoded pins, so the run starts awake and skips the 4 us wake-up.

.include sim/include/bench.spice
.include sim/include/drive.spice
.include spice/sulca.spice

vsupply12 vdd12_source 0 {vdd}
rsupply12 vdd12_source vdd12 0.5
* 20 mV tone at 1 MHz on the 3.3 V rail
vsupply33 vdd33_source 0 dc {vddh} sin({vddh} 20m 1meg)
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
wrdata spur33.dat v(out)
rusage time
.endc
.end
