SULCA supply sequencing bench, vdd12 first

.include sim/include/bench.spice
.include sim/include/harness.spice
.include spice/sulca.spice

* vdd12 ramps in 2 us, vdd33 from 2.5 us to 5.5 us
vsupply12 vdd12_source 0 pwl(0 0 2u {vdd})
rsupply12 vdd12_source vdd12 0.5
vsupply33 vdd33_source 0 pwl(0 0 2.5u 0 5.5u {vddh})
rsupply33 vdd33_source vdd33 0.5

* pd follows vdd12 and is released at 7 us
* The bridges read every pin below half the final vdd12 as low, so pd alone would reach the
* logic as released during the first half of the ramp. rst_n is held low until vdd12 is up.
vpowerdown pd_source 0 pwl(0 0 2u {vdd} 7u {vdd} 7.00015u 0)
rpowerdown pd_source pd 50
vreset rst_source 0 pwl(0 0 2.5u 0 2.50015u {vdd})
rreset rst_source rst_n 50

* line reset after the 5 us sample
vline line_source 0 pwl(0 0 12.1u 0 12.10015u {vdd} 12.35u {vdd} 12.35015u 0)
rline line_source line_sync 50

* clock from 0.475 us before release, rising at 25 ns + k x 50 ns
vclock clk_source 0 pulse(0 {vdd} 6.525u 150p 150p 24.85n 50n)
rclock clk_source clk 50

* code 1023 once vdd12 is up, and the logic
* The output bridges drive their high level at the final vdd12 from the start. Asleep only
* arst is high, and it reaches gates alone while vdd33 is still at 0.
.include sim/stimuli/sequence.spice
.model sulca_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sulca_logic.vvp"]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vdd33) v(arst) v(aen) i(vsupply33)
tran 0.1n 13.05u 0 5n
wrdata seq12.dat v(out) v(vdd33) v(arst) v(aen) i(vsupply33)
rusage time
.endc
.end
