* SULCA output and reference buffers
* The bench script includes this after the header and the cells, and reads buffers_*.dat.

.include sim/include/reference.spice

* supplies through their source impedance
vsupply12 vdd12_source 0 {vdd}
rsupply12 vdd12_source vdd12 0.5
vsupply33 vdd33_source 0 {vddh}
rsupply33 vdd33_source vdd33 0.5
venable enable_source 0 {vdd}
renable enable_source aen 1k

* output buffer transfer and input load, fed through 10 MOhm so the injected current sees the input alone
xbias_dc vdd33 vdd12 0 aen en33_dc en33b_dc ibref_dc ibout_dc bias
rref_dc ibref_dc vdd33 100k
xoutbuf_dc vdd33 0 en33_dc en33b_dc ibout_dc in_dc out_dc out_dc outbuf
vin_dc in_dc_source 0 0.5
rin_dc in_dc_source in_dc 10meg
iinject_in 0 in_dc dc 0 ac 0
xload_dc out_dc 0 cap_cmim w=36.5u l=36.5u

* output buffer steps into the line load
xbias_step vdd33 vdd12 0 aen en33_step en33b_step ibref_step ibout_step bias
rref_step ibref_step vdd33 100k
xoutbuf_step vdd33 0 en33_step en33b_step ibout_step in_step out_step out_step outbuf
vin_step in_step_source 0 pwl(0 0.2 20n 0.2 20.15n 0.8 120n 0.8 120.15n 0.2)
rin_step in_step_source in_step 50
xtop_step in_step 0 cap_cmim w=32u l=32u
xload_step out_step 0 cap_cmim w=36.5u l=36.5u

* reference buffer with its own bias, 0.26 pC drawn from VREF in 2 ns at 200 ns like a mid-scale step
xbias_ref vdd33 vdd12 0 aen en33_ref en33b_ref ibref_ref ibout_ref bias
rout_ref ibout_ref vdd33 100k
xrefbuf vdd33 0 en33_ref en33b_ref ibref_ref vrefin vref vref vbot refbuf
idraw vref 0 pwl(0 0 200n 0 200.2n 130u 202n 130u 202.2n 0)

* start Newton from the typical operating point
* The constant-gm bias also has a zero-current solution, and the op fails on some mismatch samples without a start.
.nodeset v(xbias_dc.pb)={vddh-1.49} v(xbias_dc.nb)=0.81 v(xbias_dc.ns)=0.105 v(xbias_dc.su)=0.015
.nodeset v(xbias_dc.latch_a)={vddh} v(xbias_dc.latch_b)=0 v(en33_dc)={vddh} v(en33b_dc)=0
.nodeset v(xbias_step.pb)={vddh-1.49} v(xbias_step.nb)=0.81 v(xbias_step.ns)=0.105 v(xbias_step.su)=0.015
.nodeset v(xbias_step.latch_a)={vddh} v(xbias_step.latch_b)=0 v(en33_step)={vddh} v(en33b_step)=0
.nodeset v(xbias_ref.pb)={vddh-1.49} v(xbias_ref.nb)=0.81 v(xbias_ref.ns)=0.105 v(xbias_ref.su)=0.015
.nodeset v(xbias_ref.latch_a)={vddh} v(xbias_ref.latch_b)=0 v(en33_ref)={vddh} v(en33b_ref)=0
.nodeset v(vref)=0.62 v(vbot)=0.2 v(xrefbuf.gate)=1.31 v(xrefbuf.first)=0.594 v(xrefbuf.diode)=0.922
.nodeset v(xrefbuf.nbias)=0.83 v(xrefbuf.pfilt)={vddh-1.05}
.nodeset v(out_dc)=0.5 v(xoutbuf_dc.gp)={vddh-0.79} v(xoutbuf_dc.gn)=0.75 v(xoutbuf_dc.d1)=0.32 v(xoutbuf_dc.d2)=0.32
.nodeset v(xoutbuf_dc.yl)={vddh-0.9} v(xoutbuf_dc.xl)=0.70 v(xoutbuf_dc.vbn)=1.57 v(xoutbuf_dc.vbp)=1.75 v(xoutbuf_dc.nb)=0.83
.nodeset v(out_step)=0.2 v(xoutbuf_step.gp)={vddh-0.79} v(xoutbuf_step.gn)=0.75 v(xoutbuf_step.d1)=0.32 v(xoutbuf_step.d2)=0.32
.nodeset v(xoutbuf_step.yl)={vddh-0.9} v(xoutbuf_step.xl)=0.70 v(xoutbuf_step.vbn)=1.57 v(xoutbuf_step.vbp)=1.75 v(xoutbuf_step.nb)=0.83

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output buffer from 0.15 V to 0.85 V
dc vin_dc 0.15 0.85 0.02
wrdata buffers_dc.dat v(in_dc) v(out_dc)

* output buffer input load at three levels
alter iinject_in acmag=1
foreach level 0.2 0.5 0.8
  alter vin_dc dc=$level
  ac lin 1 100k 100k
  wrdata buffers_load_{$level}.dat v(in_dc)
end
alter iinject_in acmag=0
alter vin_dc dc=0.5

* output steps and the reference charge pulse
save v(in_step) v(out_step) v(vref) v(vbot)
tran 0.02n 300n 0 0.5n
wrdata buffers_step.dat v(in_step) v(out_step) v(vref) v(vbot)
rusage everything
.endc
