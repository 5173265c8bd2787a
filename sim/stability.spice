SULCA stability bench

* supplies through their source impedance
vsupply12 vdd12_source 0 {vdd}
rsupply12 vdd12_source vdd12 0.5
vsupply33 vdd33_source 0 {vddh}
rsupply33 vdd33_source vdd33 0.5
.include sim/include/reference.spice
venable aen_source 0 {vdd}
renable aen_source aen 1k

* reference loop, broken at fb, loaded by the array at code 512
xbias_reference vdd33 vdd12 0 aen en33r en33br ibref_r ibout_r bias
xrefbuf vdd33 0 en33r en33br ibref_r vrefin fb_ref vref vbot refbuf
vinject_ref fb_ref vref dc 0 ac 1
xcore vdd12 vdd33 0 vref vbot vtop arst
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ mid0 mid1 mid2 lsb0 lsb1 lsb2 core
rarst arst 0 1k
rtherm0 vdd12 therm0 1k
rtherm1 vdd12 therm1 1k
rtherm2 vdd12 therm2 1k
rtherm3 vdd12 therm3 1k
rtherm4 vdd12 therm4 1k
rtherm5 vdd12 therm5 1k
rtherm6 vdd12 therm6 1k
rtherm7 vdd12 therm7 1k
rtherm8 therm8 0 1k
rtherm9 therm9 0 1k
rtherm10 therm10 0 1k
rtherm11 therm11 0 1k
rtherm12 therm12 0 1k
rtherm13 therm13 0 1k
rtherm14 therm14 0 1k
rmid0 mid0 0 1k
rmid1 mid1 0 1k
rmid2 mid2 0 1k
rlsb0 lsb0 0 1k
rlsb1 lsb1 0 1k
rlsb2 lsb2 0 1k
rout_ref ibout_r vdd33 100k

* top plate held at its code-512 level with the reset open, as in the noise bench
vtop_level vtop_source 0 0.5
rtop_level vtop_source vtop 10g

* attenuation nodes held at the reset level the same way
* With the reset open nothing else sets va1 and va2 at DC, and the operating point would
* fail into ngspice's transient fallback, which leaves vtop near 0.33 V.
rva1_level vbot xcore.va1 10g
rva2_level vbot xcore.va2 10g

* output loops at the bottom and top of the range, broken at fb
xbias_low vdd33 vdd12 0 aen en33l en33bl ibref_l ibout_l bias
xoutbuf_low vdd33 0 en33l en33bl ibout_l in_low fb_low out_low outbuf
vinject_low fb_low out_low dc 0 ac 1
vin_low in_low_source 0 0.2
rin_low in_low_source in_low 10k
xtop_low in_low 0 cap_cmim w=32u l=32u
xload_low out_low 0 cap_cmim w=36.5u l=36.5u
rref_low ibref_l vdd33 100k

xbias_high vdd33 vdd12 0 aen en33h en33bh ibref_h ibout_h bias
xoutbuf_high vdd33 0 en33h en33bh ibout_h in_high fb_high out_high outbuf
vinject_high fb_high out_high dc 0 ac 1
vin_high in_high_source 0 0.8
rin_high in_high_source in_high 10k
xtop_high in_high 0 cap_cmim w=32u l=32u
xload_high out_high 0 cap_cmim w=36.5u l=36.5u
rref_high ibref_h vdd33 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
let loop_ref = -v(vref) / v(fb_ref)
let loop_low = -v(out_low) / v(fb_low)
let loop_high = -v(out_high) / v(fb_high)
let ref_re = real(loop_ref)
let ref_im = imag(loop_ref)
let low_re = real(loop_low)
let low_im = imag(loop_low)
let high_re = real(loop_high)
let high_im = imag(loop_high)
wrdata loop.dat ref_re ref_im low_re low_im high_re high_im
rusage time
.endc
.end
