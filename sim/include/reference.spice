* SULCA bench reference

* restated with the extracted array gain g = 0.9656 (output buffer input pair at 60 um2): VREFIN = 0.600 V / g
.param vrefin_volts=0.6214

* the reference source is decoupled at the pin, as a bench supply would be
vreference vrefin_source 0 {vrefin_volts}
rreference vrefin_source vrefin 1k
xdecouple vrefin 0 cap_cmim w=82u l=82u
