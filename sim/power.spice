SULCA active power bench
* The macro is driven at its decoded pins from the operating point. The logic's own power is
* added by the post script from the routed netlist (flow/logic_power.tcl).

.include sim/include/bench.spice
.include sim/include/drive.spice
.include spice/sulca.spice

* supplies through their source impedance
vsupply12 vdd12_source 0 {vdd}
rsupply12 vdd12_source vdd12 0.5
vsupply33 vdd33_source 0 {vddh}
rsupply33 vdd33_source vdd33 0.5

* every bit toggling each cycle
.include sim/stimuli/power.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply12) i(vsupply33)
tran 0.1n 1.35u 0 5n
wrdata power.dat i(vsupply12) i(vsupply33)
rusage time
.endc
.end
