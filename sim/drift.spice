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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdac.vtop) @n.xdac.xcore.xreset.xmr0.nsg13_hv_nmos[ids] @n.xdac.xcore.xreset.xmr1.nsg13_hv_nmos[ids] @n.xdac.xcore.xreset.xmr2.nsg13_hv_nmos[ids]
tran 0.1n 11u 0 5n
* reset switch currents out of vtop, va1 and va2; device probes follow the schematic names
let reset_vtop = @n.xdac.xcore.xreset.xmr0.nsg13_hv_nmos[ids]
let reset_va1 = @n.xdac.xcore.xreset.xmr1.nsg13_hv_nmos[ids]
let reset_va2 = @n.xdac.xcore.xreset.xmr2.nsg13_hv_nmos[ids]
wrdata drift.dat v(out) v(xdac.vtop) reset_vtop reset_va1 reset_va2
rusage time
.endc
.end
