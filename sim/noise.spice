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

* current probe of the top plate
iprobe 0 vtop dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(out) vreference dec 50 1k 10meg
setplot noise1
wrdata noise.dat onoise_spectrum
ac dec 10 100k 10meg
let zvtop = mag(v(vtop))
wrdata vtop.dat zvtop
.endc
.end
