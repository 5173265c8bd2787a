SULCA power-down current bench

.include sim/include/bench.spice
.include sim/include/clock.spice
.include build/logic/sulca_logic_routed.spice
.include spice/sulca.spice

vsupply12 vdd12_source 0 {vdd}
rsupply12 vdd12_source vdd12 0.5
vsupply33 vdd33_source 0 {vddh}
rsupply33 vdd33_source vdd33 0.5

* asleep, clock running, every code bit toggling
vpowerdown pd_source 0 {vdd}
rpowerdown pd_source pd 50
vreset rst_source 0 {vdd}
rreset rst_source rst_n 50
vline line_source 0 0
rline line_source line_sync 50
vcode code_source 0 pulse(0 {vdd} 10n 150p 150p 49.85n 100n)
rcode0 code_source code0 200
rcode1 code_source code1 200
rcode2 code_source code2 200
rcode3 code_source code3 200
rcode4 code_source code4 200
rcode5 code_source code5 200
rcode6 code_source code6 200
rcode7 code_source code7 200
rcode8 code_source code8 200
rcode9 code_source code9 200

* routed logic with its clock tree and fill cells, then the macro
xlogic vdd12 0 clk rst_n pd line_sync code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ mid0 mid1 mid2 lsb0 lsb1 lsb2 arst aen ready sulca_logic_routed
xdac vdd12 vdd33 0 vrefin out aen arst
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ mid0 mid1 mid2 lsb0 lsb1 lsb2 sulca

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply12) i(vsupply33) v(clk)
tran 0.1n 1.5u 0 5n
wrdata pdcurrent.dat i(vsupply12) i(vsupply33) v(clk)
rusage time
.endc
.end
