SULCA noise bench

.include sim/include/bench.spice
.include sim/include/blocks.spice

vsupply12 vdd12_source 0 {vdd}
rsupply12 vdd12_source vdd12 0.5
vsupply33 vdd33_source 0 {vddh}
rsupply33 vdd33_source vdd33 0.5

* hold the logic pins still
vreset rst_n 0 {vdd}
vpowerdown pd 0 0
vline line_sync 0 0

* top plate held at its code-512 level for the operating point
* 10 GOhm adds about 4 uVrms above 1 kHz on 1.6 pF, beside about 70 uVrms from the chain.
vtop_level vtop_source 0 0.5
rtop_level vtop_source vtop 10g

* attenuation nodes held at the reset level the same way
* With the reset open nothing else sets va1 and va2 at DC, and ngspice would reach the
* operating point only by its transient fallback. Each 10 GOhm reaches vtop through
* Catt1 or Catt2 and adds well under 1 uVrms.
rva1_level vbot xcore.va1 10g
rva2_level vbot xcore.va2 10g

* current probe of the top plate
iprobe 0 vtop dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the noise input needs an AC magnitude, or ngspice aborts the analysis
alter vreference acmag=1
noise v(out) vreference dec 50 1k 10meg
setplot noise1
wrdata noise.dat onoise_spectrum
alter vreference acmag=0
ac dec 10 100k 10meg
let zvtop = mag(v(vtop))
wrdata vtop.dat zvtop
rusage time
.endc
.end
