SULCA supply sequencing bench, vdd33 first

* Let Sparse take pivots down to 1e-18
* With vdd12 at 0 the routed logic's nodes are held by leakage alone, and at slow_cold some
* pivots fall below the default of 1e-13. Sparse then reorders the matrix around them, and
* the fill-in makes every later factorisation about 200 times slower.
.option pivtol=1e-18

.include sim/include/bench.spice
.include build/logic/sulca_logic_routed.spice
.include spice/sulca.spice

* vdd33 ramps in 10 us, vdd12 stays at 0 until 20 us and ramps in 2 us
* The vdd12 ramp has a PWL point every 10 ns, which holds the time step at 10 ns through it.
* With 100 ns steps, ngspice stopped on the transistor logic with "timestep too small" at
* vdd12 between 0.32 V and 0.58 V (ramps of 2 to 20 us, typical and split_cold), with or
* without the macro, while a DC sweep of the logic passes there.
vsupply33 vdd33_source 0 pwl(0 0 10u {vddh})
rsupply33 vdd33_source vdd33 0.5
.include sim/stimuli/ramp12.spice
rsupply12 vdd12_source vdd12 0.5

* tie pd and rst_n to the vdd12 source, so pd alone holds the logic asleep as the rail comes up
rpowerdown vdd12_source pd 50
rreset vdd12_source rst_n 50

* hold clk, line_sync and the code bus low
* A clock from the 1.2 V domain cannot run before vdd12 does, and a still clock keeps the
* transistor logic cheap to simulate.
rclock clk 0 50
rline line_sync 0 50
rcode0 code0 0 200
rcode1 code1 0 200
rcode2 code2 0 200
rcode3 code3 0 200
rcode4 code4 0 200
rcode5 code5 0 200
rcode6 code6 0 200
rcode7 code7 0 200
rcode8 code8 0 200
rcode9 code9 0 200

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
* The extracted core is flat, so its reset gate xreset/rg is the net xreset_rg.
save i(vsupply33) v(vdd33) v(vdd12) v(xdac.xcore.xreset_rg) v(out)
tran 1n 32u 0 100n
wrdata seq33.dat i(vsupply33) v(vdd33) v(vdd12) v(xdac.xcore.xreset_rg) v(out)
rusage time
.endc
.end
