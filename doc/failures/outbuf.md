# Output buffer failures

Every figure below is from the schematic, run in ngspice on the block's own development testbenches at the corner named (typical where none is named) while the block was designed. Those testbenches are not part of the project; the project's testbenches under sim/ cover the same rows.

## Nulling resistor length in metres
The first loop-gain run gave 13 MHz and 9 degrees of phase margin. The rppd length parameter had been set to 1 instead of 1u, so each nulling resistor was a metre of poly in series with its Miller capacitor.
Lengths are now written with their unit, and the netlisted value is read back before a run.

## Cascode bias diodes too weak
With the pmos cascode bias diode at W/L = 1/3 its Vsg was 2.1 V, so the top cascode (MPCAS1) sat in triode with 36 mV across it.
The diode was widened to W/L = 1.5/1, which puts the top mirror 0.3 V into saturation. The nmos cascode diode was set the same way to hold the fold nodes near 0.4 V.

## Fold sinks out of saturation
The sink mirror ran at 0.36 V drain with 0.25 V of Vdsat and delivered 42 uA instead of 50 uA, so the fold branch carried 12 uA instead of 20 uA. The floating class-AB pair was starved and its two halves split 4 uA to 9.5 uA.
The sinks were made wider (lower Vdsat) and the nmos cascode bias was raised, so the branch current is now set by the mirror ratio.

## Floating pmos body effect
The floating class-AB pmos and its bias diode had their bulk on vdd33 while their sources sat at different levels (gp and sp), so their thresholds differed by body effect and the quiescent output current did not follow the replica.
MABP, MABPD2 and MREPP now have their bulk tied to their own source (own n-well).

## Cascode (indirect) compensation rejected
Moving the Miller capacitors to the fold node and the pmos cascode source raised the slow-corner unity-gain frequency by 20 %, but the loop gain showed a shelf near 0 dB and the full-scale step overshot by 40 to 54 mV and settled in 31 to 37 ns at typical.
The capacitors went back to the output-device gates with rppd nulling resistors, which settle in 14 to 19 ns at typical.

## Slew limited by the fold branch, not the tail
The first sizing slewed at 49 to 53 V/us at the slow corners with the bias at 0.6 of typical, although tail current over Cc predicted 90. The gate nodes are slewed by the fold branch current (20 uA per side), not by the tail.
The fold branch was doubled to 40 uA (sinks 80 uA), which gives 67 to 68 V/us at the slow corners for 35 uA more supply current.

## Loop gain lost near 0.2 V at fast_hot
The stability bench of a clean-clone CI run gave 58.3 dB of loop gain at 1 kHz with the input at 0.2 V and 77.4 dB at 0.8 V at fast_hot, and in unity gain the output error fell from 3.6 LSB at 0.2 V to 2.0 LSB at 0.8 V, which bowed the function sequence by 0.93 LSB. An operating-point run at fast_hot showed three devices at or below their saturation voltage. The weak nmos cascode diode (1 um / 2.5 um) put the fold nodes at 0.61 V, while the nmos gate node gn sits only 0.75 V above ground, so both nmos cascodes had 0.08 to 0.15 V across them (Vdsat 0.19 V). The top pmos mirror had a Vdsat of 0.35 V, which left its cascode 10 mV short of saturation. The output nmos had 0.2 V across it at an output of 0.2 V with a Vdsat of 0.23 V, so its gain fell from 38 to 5.
The nmos cascode diode was shortened to 1 um / 1.5 um, which holds the fold nodes at 0.33 V at fast_hot. The top mirror was doubled to 32 um, and the output nmos doubled to 60 um with its class-AB reference (MABND1) doubled too, so the output keeps its 12 to 1 current ratio to that reference. At fast_hot the loop gain is now 73.8 dB at 0.2 V and 86.7 dB at 0.8 V, the unity-gain error varies by 0.11 LSB over the span, and the phase margin rose from 60.8 to 65.0 degrees because the output nmos pole moved out.
