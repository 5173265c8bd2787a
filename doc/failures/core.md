# Core failures

Every figure below is from the schematic, run in ngspice on the block's own development testbenches at the corner named (typical where none is named) while the block was designed. Those testbenches are not part of the project; the project's testbenches under sim/ cover the same rows.

## Reset switch gate drive from the 1.2 V rail
An sg13_hv_nmos reset switch with its gate at vdd12 passes 0.2 V with only about 90 mV of overdrive at slow_cold (Vth 0.79 V including 0.2 V of body bias), and a 1 um / 0.45 um device measured 18 kOhm. An sg13_lv_nmos passes 0.2 V easily but still leaks 7 pA at fast_hot with Vgs = -0.2 V.
The hv switches were kept, and their common gate is now driven to vdd33 by a level shifter inside the core. A 0.5 um / 0.45 um switch then measures 2.7 kOhm at slow_cold. In the off state the gate sits at vss with VBOT as source, so Vgs = -0.2 V and the off current into vtop is 13 fA at fast_hot.

## Pre-driver leakage in power-down
With every pre-driver device at L = 0.13 um the core drew 250 nA from vdd12 at fast_hot in power-down (arst high, codes low), most of the 0.3 uA core budget. The off PMOS devices of the 29 driver copies leaked 4.2 nA/um at 1.32 V.
The pre-driver PMOS devices were lengthened to 0.18 um, which cut their leakage 3.3x and the core to 136 nA. The NMOS devices stay at 0.13 um because their leakage rises with L (halo implant), 1.9 nA/um at 0.13 um against 7.9 nA/um at 0.25 um.
