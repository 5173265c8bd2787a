* SULCA bench reference

* restated with the array gain g = 0.9773: VREFIN = 0.600 V / g
.param vrefin_volts=0.6139

vreference vrefin_source 0 {vrefin_volts}
rreference vrefin_source vrefin 1k
