SULCA function bench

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
vpowerdown pd 0 0
vline line_source 0 pwl(0 0 4.5u 0 4.50015u {vdd} 4.75u {vdd} 4.75015u 0)
rline line_source line_sync 50
* code bus and logic
.include sim/stimuli/function.spice
.model sulca_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sulca_logic.vvp"]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(clk)
tran 0.1n 6.7u 0 5n
wrdata function.dat v(out) v(clk)
rusage time
.endc
.end
