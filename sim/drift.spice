SULCA drift bench
* The macro is driven at its decoded pins, so the run starts awake and skips the 4 us wake-up.

.include sim/include/bench.spice
.include sim/include/drive.spice
.include spice/sulca.spice

* supplies through their source impedance
vsupply12 vdd12_source 0 {vdd}
rsupply12 vdd12_source vdd12 0.5
vsupply33 vdd33_source 0 {vddh}
rsupply33 vdd33_source vdd33 0.5

* decoded pins, awake from the operating point
.include sim/stimuli/hold.spice

* reset switches beside the macro, held at the code-1023 levels of vtop, va1 and va2
* Devices inside the extracted core cannot be probed, so the off current is read from a
* schematic copy of the reset cell with the same gate drive and the same node levels.
.include build/xschem/core_reset.spice
xleak vdd12 vdd33 0 0 leak_vbot leak_vtop leak_va1 leak_va2 core_reset
vleak_vbot leak_vbot 0 0.2
vleak_vtop leak_vtop 0 0.8
vleak_va1 leak_va1 0 0.8
vleak_va2 leak_va2 0 0.73

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdac.vtop) i(vleak_vtop) i(vleak_va1) i(vleak_va2)
tran 0.1n 11u 0 5n
* reset switch currents out of vtop, va1 and va2 of the copy
let reset_vtop = -i(vleak_vtop)
let reset_va1 = -i(vleak_va1)
let reset_va2 = -i(vleak_va2)
wrdata drift.dat v(out) v(xdac.vtop) reset_vtop reset_va1 reset_va2
rusage time
.endc
.end
