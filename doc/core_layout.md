# Core layout

The core is drawn by `layout/core.tcl`, which places the two leaf cells of `layout/core_cells.tcl` (the bottom-plate switch and the reset switches) and draws the capacitor array, its routing and the rail filter in Magic. `make layout` writes `build/layout/core.gds`, and `signoff run signoff/core.toml` checks it against `build/cells/core.spice` with the kit's KLayout DRC deck and with Magic and netgen, and extracts its capacitance.

![core layout](core_layout.png)

## Floorplan

The array is a grid of 10 x 6 slots on a 12 um x 14 um pitch. Its outer ring holds 28 dummy units with both plates on vss, and the 32 inner slots hold the converting units and both attenuation capacitors. The 15 thermometer units and Catt1 fill the two middle rows point-symmetrically about the array centre, so the thermometer centroid sits within 0.5 um of it.

| Row | Node | Slots, west to east |
|---|---|---|
| 4 | va2 | bl2 bl2 bl1 term bl0 bl1 bl2 bl2 |
| 3 | vtop | bt14 bt10 bt6 bt2 bt0 bt4 bt8 bt12 |
| 2 | vtop | bt11 bt7 bt3 Catt1 bt1 bt5 bt9 bt13 |
| 1 | va1 | Catt2 bm2 bm2 bm1 bm0 bm1 bm2 bm2 |

The 29 switch cells (4.0 um pitch) stand in one row south of the array, one per switched unit, with the reset cell at its west end. The reset cell's lsa sink, a 0.15 um x 14 um hv NMOS that keeps the array reset closed while vdd12 is off, is longer than the cell is wide and lies west of it at the height of the lsa run, clear of the vtop, va1 and va2 wiring. Every bottom plate reaches its switch by a route of 115.98 um: a Metal3 meander under the unit's own plate makes up the difference. The four switches of bm2, and likewise bm1, bl2 and bl1, are strapped at their outputs. vtop leaves on TopMetal2 at the west side, where the output buffer connects. A vss line runs between the va1 and vtop rows, and no vtop wire crosses a va1 wire. The 52 um x 52 um filter capacitor and its rppd stand east of the array. The cell is 192.7 um x 111.85 um, 21,553 um2 by signoff's LVS figure.

## Extracted node capacitances

These are from `signoff extract signoff/core.toml core` (capacitance only) at typical on commit c3865cd, with Catt1 9.315 um and Catt2 9.29 um drawn. A unit Cu is 97.28 fF at typical.

| Quantity | Value |
|---|---|
| C(vtop), devices and wiring, without the output buffer | 1619.9 fF, of which 47.5 fF is wiring (42.8 fF to vss) |
| C(va1), devices and wiring | 922.4 fF, of which 15.4 fF is wiring (14.3 fF without Cx1 and Cx2) |
| C(va2), devices and wiring | 923.4 fF, of which 32.3 fF is wiring (31.5 fF without Cx2) |
| Cx1, vtop to va1 | 0.318 fF |
| Cx2, va1 to va2 | 0.758 fF |
| each thermometer plate to vtop | 0.270 to 0.295 fF |
| each binary plate to vtop | 0.032 fF or less |
| total wiring of the core | 911 fF (signoff's pex figure) |
| array gain g | 0.9688 |

The lsa sink added 4 fF of wiring to the core but none to va1 and va2: their wiring is 15.413 fF and 32.301 fF (14.337 fF and 31.543 fF without Cx), as before it was drawn, and vtop gained 0.002 fF. Catt1, Catt2, VREFIN and the VBOT tap therefore stand.

g comes from the carry bench at typical (extracted core loaded by the output buffer): codes 0 and 1023 gave 200.16 mV and 794.30 mV at vtop with VREF = 0.6139 V, so g = 0.59414 V / (0.6139 V x 1023/1024).

## Attenuation capacitors

A unit on va_k weighs 1/8 of a unit on the node above when Catt_k + Cx_k = C(va_k)/7, where C(va_k) counts every capacitance on va_k except Catt_k, Cx_k and the coupling from the node's own bottom plates. That coupling switches with its bit and so belongs to the bit's weight, not to the load. Both capacitors were set from a solution of the extracted capacitance network with vtop, va1 and va2 floating, which matches the carry bench to 0.01 LSB:

| Capacitor | w x l | Value at typical | Check |
|---|---|---|---|
| Catt1 | 9.315 um x 8 um | 113.2 fF | major carries within 0.015 LSB of zero at typical (carry bench, no mismatch) |
| Catt2 | 9.29 um x 8 um | 112.9 fF | second segment weighs 3.995, 2.006 and 0.998 LSB |

## Reference for the extracted g

VREFIN was restated as 0.600 V / g = 0.6194 V, and the VBOT tap as 13 of 40 units of the rppd string, so VBOT/VREF = 0.325 and VBOT = 201.3 mV. That is 1.3 mV above (g/3) VREF, which cancels the 1 mV that the reset switches inject into vtop when they open. The function bench at typical then gave 200.08 mV at code 0 and 798.41 mV at code 1023, a level error of 1.01 mV and an endpoint-line error of 0.065 LSB (CI run of commit e687223, extracted core, schematic buffers). At fast_hot the bcs capacitors shrink against the fixed wiring, and code 1023 landed at 795.05 mV. The output buffer's input pair was later enlarged for matching (`doc/failures/level_error.md`), which adds 5.4 fF to vtop and lowers g to 0.9656, so VREFIN is now 0.6214 V with the same tap. The function bench at typical gives 200.71 mV at code 0 and 798.99 mV at code 1023, and 795.29 mV at code 1023 at fast_hot (CI run of commit e8f05de).

## Sign-off run

`signoff run signoff/core.toml` in the CI run of commit e8f05de, on this machine, gave SIGNOFF PASS. DRC found no violation, LVS matched, and the planted missing via failed LVS. The carry bench simulates the extracted core with the reference buffer, the bias and the output buffer on their schematics:

| Row | Limit | Result |
|---|---|---|
| dnl_major_carry, 30 mismatch samples at typical | at most 0.5 LSB | 0.318 LSB (sample 1) |
| carry_systematic_core, no mismatch | at most 0.15 LSB | 0.016 (typical), 0.103 (slow_cold), 0.101 (slow_hot), 0.119 (fast_hot), 0.014 (split_cold) LSB |

No carry run reached its operating point by the transient fallback. Earlier runs gave 0.363 LSB and 0.313 LSB for the worst sample. Each added device changes the sequence of mismatch draws, so a sample number names a different draw from one revision to the next.
