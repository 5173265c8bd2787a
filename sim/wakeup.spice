SULCA wake-up bench

.include sim/include/bench.spice
.include sim/include/clock.spice
.include sim/include/harness.spice
.include spice/sulca.spice

* supplies through their source impedance
vsupply12 vdd12_source 0 {vdd}
rsupply12 vdd12_source vdd12 0.5
vsupply33 vdd33_source 0 {vddh}
rsupply33 vdd33_source vdd33 0.5
* logic reset after start
vreset rst_source 0 pwl(0 {vdd} 10n {vdd} 10.15n 0 100n 0 100.15n {vdd})
rreset rst_source rst_n 50
* asleep, released at 0.5 us, asleep again at 6.6 us
vpowerdown pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.50015u 0 6.6u 0 6.60015u {vdd})
rpowerdown pd_source pd 50
vline line_source 0 pwl(0 0 5.6u 0 5.60015u {vdd} 5.85u {vdd} 5.85015u 0)
rline line_source line_sync 50
* code bus and logic
.include sim/stimuli/wake.spice
.model sulca_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sulca_logic.vvp"]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(clk) v(arst) v(xdac.vbot) v(xdac.vref) i(vsupply12) i(vsupply33)
tran 0.1n 7.5u 0 5n
wrdata wakeup.dat v(out) v(clk) v(arst) v(xdac.vbot) v(xdac.vref) i(vsupply12) i(vsupply33)
rusage time
.endc
.end
