SULCA bias start-up bench

* both rails ramp in 100 ns; enabled, asleep at 3 us, released at 5 us
vsupply12 vdd12 0 pwl(0 0 100n {vdd})
vsupply33 vdd33 0 pwl(0 0 100n {vddh})
venable aen_source 0 pwl(0 0 100n {vdd} 3u {vdd} 3.00015u 0 5u 0 5.00015u {vdd})
renable aen_source aen 50
.include sim/include/reference.spice

xbias vdd33 vdd12 0 aen en33 en33b ibref ibout bias

* the buffers as loads, their bias currents sensed
vsense_ref ibref ibref_load 0
vsense_out ibout ibout_load 0
xrefbuf vdd33 0 en33 en33b ibref_load vrefin vref vref vbot refbuf
xoutbuf vdd33 0 en33 en33b ibout_load vref out out outbuf
xload out 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 7u 0 10n
wrdata startup.dat i(vsense_out) i(vsense_ref)
rusage time
.endc
.end
