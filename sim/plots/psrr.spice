SULCA rail rejection against frequency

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
vtop_level vtop_source 0 0.5
rtop_level vtop_source vtop 10g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ripple on the 1.2 V rail
alter vsupply12 acmag=1
ac dec 20 10k 20meg
let rail12_db = db(v(out))
alter vsupply12 acmag=0

* ripple on the 3.3 V rail
alter vsupply33 acmag=1
ac dec 20 10k 20meg
let rail33_db = db(v(out))
let rail12_db = ac1.rail12_db
wrdata psrr.dat rail12_db rail33_db
meas ac rail12_5mhz_db find rail12_db at=5meg
meas ac rail33_1mhz_db find rail33_db at=1meg
rusage time
.endc
.end
