* SULCA with its logic

* keep the default truncation-error tolerance with the logic in the deck
* ngspice cuts trtol from 7 to 1 once XSPICE devices are present. In the function bench at
* typical that took 39 % more timepoints and moved no level by more than 7 uV.
.option xtrtol=7

* bridge the control pins and the code bus into the logic
* One threshold at vdd/2, so no edge passes through an unknown state that Verilog would count as a second edge.
.model sulca_pin adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
apins [rst_n pd line_sync clk code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [d_rst_n d_pd d_line_sync d_clk d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] sulca_pin

* run the logic in Icarus
* d_cosim holds every output low until its first time step, so the operating point
* sees the macro asleep with its reset open. The logic's own outputs follow 1 ns later.
alogic [d_rst_n d_pd d_line_sync d_clk d_code9 d_code8 d_code7 d_code6 d_code5
+ d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_ready d_aen d_arst d_lsb2 d_lsb1 d_lsb0 d_mid2 d_mid1 d_mid0
+ d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8
+ d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0] sulca_logic

* drive the macro like output cells on vdd12
.model sulca_cell dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)
aoutputs [d_ready d_aen d_arst d_lsb2 d_lsb1 d_lsb0 d_mid2 d_mid1 d_mid0
+ d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8
+ d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0]
+ [ready c_aen c_arst c_lsb2 c_lsb1 c_lsb0 c_mid2 c_mid1 c_mid0
+ c_therm14 c_therm13 c_therm12 c_therm11 c_therm10 c_therm9 c_therm8
+ c_therm7 c_therm6 c_therm5 c_therm4 c_therm3 c_therm2 c_therm1 c_therm0] sulca_cell

.include sim/include/pins.spice
