# Core failures

Every figure below is from the schematic, run in ngspice on the block's own development testbenches at the corner named (typical where none is named) while the block was designed. Those testbenches are not part of the project; the project's testbenches under sim/ cover the same rows.

## Reset switch gate drive from the 1.2 V rail
An sg13_hv_nmos reset switch with its gate at vdd12 passes 0.2 V with only about 90 mV of overdrive at slow_cold (Vth 0.79 V including 0.2 V of body bias), and a 1 um / 0.45 um device measured 18 kOhm. An sg13_lv_nmos passes 0.2 V easily but still leaks 7 pA at fast_hot with Vgs = -0.2 V.
The hv switches were kept, and their common gate is now driven to vdd33 by a level shifter inside the core. A 0.5 um / 0.45 um switch then measures 2.7 kOhm at slow_cold. In the off state the gate sits at vss with VBOT as source, so Vgs = -0.2 V and the off current into vtop is 13 fA at fast_hot.

## Pre-driver leakage in power-down
With every pre-driver device at L = 0.13 um the core drew 250 nA from vdd12 at fast_hot in power-down (arst high, codes low), most of the 0.3 uA core budget. The off PMOS devices of the 29 driver copies leaked 4.2 nA/um at 1.32 V.
The pre-driver PMOS devices were lengthened to 0.18 um, which cut their leakage 3.3x and the core to 136 nA. The NMOS devices stay at 0.13 um because their leakage rises with L (halo implant), 1.9 nA/um at 0.13 um against 7.9 nA/um at 0.25 um.

## Bottom-plate lanes coupling into vtop
The first extraction of the drawn core (`signoff extract signoff/core.toml core`) showed 0.83 fF between vtop and the LSB bottom plate bl0, which adds 0.55 LSB to that bit and moves every major carry by about 0.5 LSB. The thermometer plates coupled 0.36 to 1.66 fF into vtop, a spread of 0.85 LSB. The lanes of column 4 ran in Metal4 under Catt1, whose bottom plate is vtop on Metal5, the vtop straps that joined rows 2 and 3 sat beside the row-3 lanes, and Catt1's vtop plate sat edge to edge with its neighbours' bottom plates.
The termination unit and bl0 swapped slots, so no lane passes under Catt1, and bt2's lane goes round it under vss metal. Rows 2 and 3 are joined in Metal4 under the dummy ring, every thermometer unit has the same TopMetal1 stubs over its side edges, and vss Metal5 fills the channels. The extracted couplings are now 0.270 to 0.295 fF for every thermometer plate and 0.032 fF or less for every binary plate.

## Attenuation rule short by the bits' own couplings
Catt1 sized by Catt1 + Cx1 = C(va1)/7 from the extracted node capacitances (9.345 um) left every major carry 0.18 LSB low in the carry bench without mismatch at typical. The bottom plates of the mid units couple 2.5 fF into va1, and the rule counted that as load, but it switches with those bits and so adds to their weight. A capacitance-network solution of the extracted netlist, with vtop, va1 and va2 floating, reproduced the carry bench to 0.01 LSB.
C(va_k) now leaves out the couplings from the node's own bottom plates, and both capacitors were set from the network solution: Catt1 9.315 um, where the carries at typical are within 0.015 LSB of zero (extracted, carry bench), and Catt2 9.29 um, where the second segment weighs 3.995, 2.006 and 0.998 LSB.

## va1 and va2 wiring above the 6 fF budget
The extracted wiring on va1 is 14.3 fF and on va2 31.5 fF, against a budget of 6 fF each. Every micron of TopMetal1 carries about 80 aF to vss in Magic's extraction, and va1's plates need about 74 um of straps. This wiring does not follow the MIM corners, so the carries move by about 0.1 LSB at the capacitor corners (wcs and bcs), inside the 0.15 LSB systematic budget (carry bench without mismatch, extracted). A floorplan with the reset cell beside Catt2 would be needed to come near 6 fF. It is left as it is.

## Level-shifter gate strap beside the vss rail
In core_reset, the Metal1 strap that joins the two gate contacts of MN1, and likewise of MN2, ran 1.24 um beside the 0.40 um r2 rail at 0.18 um. Rule M1.e of the kit asks 0.22 um beside a line wider than 0.3 um over a run of more than 1.0 um. signoff's DRC run on the core reported no violation there. The strap now starts 0.22 um above the rail and is 0.32 um tall, which keeps 0.18 um to the drain finger above it. A space check on the merged Metal1 of the built GDS, with a 1.0 um projection limit, then finds no pair under 0.22 um, and signoff's DRC, LVS and extraction of the core pass.
