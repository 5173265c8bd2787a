# SULCA datasheet

SULCA is a 10-bit, 20 MS/s digital-to-analog converter hard macro for the IHP SG13G2 image-sensor readout chip. It drives the column test-injection and black-level line, a 2 pF on-chip load, from 200 mV to 800 mV. You can put it to sleep between frames with pd and wake it with a defined delay, and it resets its own top plate in every line blanking when you raise line_sync. It has no trim.

The converter is a split-segmented charge divider of cap_cmim units. Fifteen thermometer units of 64 LSB sit on the top plate (vtop). Two 3-bit binary segments hang below it, on va1 and va2, each behind an attenuation capacitor of about 8 Cu/7 that is sized against the extracted node capacitance, so a unit on each lower node weighs 1/8 of a unit on the node above. Every bottom plate is switched to VREF or to ground, so the switching charge returns to a supply and never to the output. A two-stage Miller output buffer with a class-AB output stage copies vtop onto the load.

## Block diagram

```
  vrefin ──► refbuf (two-stage Miller, 3.3 V) ──► VREF, 40 pF on chip
                 │                                  │
                 └─► rppd string, tap 13/40 ──► VBOT │
                                                │   ▼
  clk, code[9:0] ──► logic ──► therm[14:0], mid[2:0], lsb[2:0] ──► switches ──► capacitor array ──► vtop
  pd, rst_n,          │                                            (1.2 V, filtered rail)   │
  line_sync           ├─► arst ──► reset switches (vtop, va1, va2 to VBOT) ◄────────────────┘
                      └─► aen  ──► bias, enable level shifter (3.3 V)                        │
                                                                                             ▼
                                                          outbuf (two-stage Miller, class AB) ──► out, 2 pF
```

The leaf schematics are drawn in xschem and the core (array, switches and reset cell) is drawn in Magic. Their pictures are at the end of this datasheet.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd12 | supply | 1.08 to 1.32 V | logic and switch drivers |
| vdd33 | supply | 3.0 to 3.6 V | bias, buffers, reset gate drive |
| vss | ground | 0 V | |
| vrefin | input | 0.6214 V | reference, from a source of 1 kOhm or less, decoupled at the pin |
| out | output | 0.2 to 0.8 V | into 2 pF, pulled to vss in power-down |
| clk | input | vdd12 | 20 MHz sample clock, may keep running in power-down |
| code[9:0] | input | vdd12 | sampled on the rising edge of clk |
| line_sync | input | vdd12 | high during line blanking, synchronised inside |
| pd | input | vdd12 | high puts the macro to sleep, asynchronously |
| rst_n | input | vdd12 | asynchronous logic reset, active low |
| ready | output | vdd12 | high while out follows code |

## Operating conditions

| Parameter | Range |
|---|---|
| vdd12 | 1.08 to 1.32 V |
| vdd33 | 3.0 to 3.6 V |
| Junction temperature | -40 to 85 C |
| Sample rate | 20 MS/s (clk 20 MHz) |
| Load on out | 2 pF |
| vrefin | 0.6214 V from 1 kOhm, decoupled at the pin |

Every figure below is held at five corners: typical (tt, 1.2 V and 3.3 V, 25 C), slow_cold (ss, 1.08 V and 3.0 V, -40 C), slow_hot (ss, 1.08 V and 3.0 V, 85 C), fast_hot (ff, 1.32 V and 3.6 V, 85 C) and split_cold (slow NMOS and fast PMOS, 1.08 V and 3.6 V, -40 C, for the enable level shifter). Resistor, capacitor and bipolar corners follow the MOS corner. Mismatch runs use fixed seeds at typical.

## Electrical characteristics

Every figure below comes from one CI run (`.ci/run` on a clean clone of commit e8f05de, eight cores, `signoff run signoff/sulca.toml`). The label says what was simulated. "Extracted core" means that the core (array, switches and reset cell) is the extracted layout, capacitance only, and the bias, buffers and any logic are their schematics or kit cells. The typical value is left empty where the row is judged at one corner only or over mismatch samples, which run at typical. The logic testbench, the reset test and the flow have no process corner.

| Parameter | Condition | Limit | Typical | Worst (corner) | Label, bench |
|---|---|---|---|---|---|
| Line error of the function sequence | 32 codes after wake-up and line reset, against the endpoint line | 1 LSB max | | 0.073 LSB (typical) | extracted core, function |
| Level error, untrimmed | 32 codes, against 200 mV + code x 600 mV / 1024 | 12 mV max | 0.71 mV | 4.13 mV (fast_hot) | extracted core, function |
| Line error at every corner (project row) | as function_typical | 0.5 LSB max | 0.073 LSB | 0.142 LSB (fast_hot) | extracted core, function |
| Level error over mismatch (project row) | codes 0 and 1023, 30 mismatch samples | 12 mV max | | 5.89 mV (typical sample 3) | extracted core, dnl |
| Settling time | full-scale step both ways, to 0.5 LSB, 2 pF | 40 ns max | 29.6 ns | 37.6 ns (slow_hot) | extracted core, settle |
| DNL at the major carries | 30 mismatch samples | 0.5 LSB max | | 0.296 LSB (typical sample 9) | extracted core, dnl |
| Carry error without mismatch (project row) | every corner | 0.15 LSB max | 0.016 LSB | 0.113 LSB (fast_hot) | extracted core, dnl |
| SFDR | -1 dBFS at 1.001 MHz, 4096 samples, levels sampled at the end of each code period, 10 mismatch samples | 62 dBc min | | 74.7 dBc (typical sample 2) | model, sfdr |
| SFDR, stretch | as sfdr, levels sampled at the end of each code period | 68 dBc min | | 74.7 dBc (typical sample 2) | model, sfdr |
| SFDR without mismatch (project row) | as sfdr, levels sampled at the end of each code period, nominal devices | 62 dBc min | | 80.2 dBc (typical) | model, sfdr |
| Model against transistors | settled levels of the function sequence | 0.3 LSB max | 0.124 LSB | 0.134 LSB (fast_hot) | model and extracted core, agree |
| Output spur from the 1.2 V rail | 20 mV peak at 5 MHz on vdd12 | 0.29 mV max | 0.0012 mV | 0.0016 mV (slow_cold) | extracted core, spur12 |
| Output spur from the 1.2 V rail, stretch | as spur_1v2 | 0.15 mV max | 0.0012 mV | 0.0016 mV (slow_cold) | extracted core, spur12 |
| Output spur from the 3.3 V rail | 20 mV peak at 1 MHz on vdd33 | 1.5 mV max | 0.176 mV | 0.215 mV (slow_hot) | extracted core, spur33 |
| Error 5 us after pd falls | code 1023, against the level after a later line reset | 0.5 LSB max | 0.0015 LSB | 0.0038 LSB (slow_hot) | extracted core, wakeup |
| Sleep current after re-entry (project row) | both rails, from 0.5 us after pd rises, VREF below 1 mV | 2 uA max | 0.0073 uA | 0.1775 uA (fast_hot) | extracted core, wakeup |
| Drift after a line reset | code 1023, over 10 us, fast_hot only | 0.5 LSB max | | 0.00027 LSB (fast_hot) | extracted core, drift |
| Active power | both rails and the logic, every bit toggling at 20 MS/s, typical only | 4 mW max | | 3.292 mW (typical) | extracted core; logic from OpenSTA on the routed netlist, power |
| Power-down current | both rails, clk at 20 MHz and the code bus toggling, fast_hot only | 2 uA max | | 1.600 uA (fast_hot) | extracted core; routed logic as kit cells, pdcurrent |
| Power-down current against the review's budget (project row) | as pd_current | 1.0 uA max | | 1.600 uA (fast_hot) | extracted core; routed logic as kit cells, pdcurrent |
| Output noise, estimate | at code 512, 1 kHz to 10 MHz from .noise, plus reset kT/C | 200 uVrms max | 86.8 uVrms | 98.8 uVrms (slow_hot) | extracted core, estimate, noise |
| Reference buffer phase margin | on its real load | 60 deg min | 69.0 deg | 66.5 deg (fast_hot) | extracted core, stability |
| Output buffer phase margin | into 2 pF | 60 deg min | 66.4 deg | 63.5 deg (fast_hot) | schematic, stability |
| Output buffer loop gain at 0.2 V (project row) | 1 kHz, 2 pF | 70 dB min | 88.3 dB | 77.5 dB (fast_hot) | schematic, stability |
| Output buffer loop gain at 0.8 V (project row) | 1 kHz, 2 pF | 70 dB min | 94.9 dB | 89.2 dB (fast_hot) | schematic, stability |
| Bias start-up | to 5 % of final, supply ramp and pd release | 1 us max | 0.18 us | 0.20 us (slow_hot) | schematic, startup |
| Logic testbench failures | asynchronous pd, rst_n and line_sync, through the model | 0 | | 0 (no corner) | logic RTL with the model, logic |
| Unknown outputs after reset | from rst_n and from pd, both orders | 0 | | 0 (no corner) | logic RTL and synthesised netlist, reset |
| Routing violations | stock OpenROAD flow, fill cells only | 0 | | 0 (no corner) | routed logic, flow |
| Setup slack | slow and fast Liberty corners, 5 % derate, 20 MHz | 0 ns min | | 20.28 ns (worst of slow and fast) | routed logic, flow |
| Hold slack | slow and fast Liberty corners, 5 % derate, 20 MHz | 0 ns min | | 0.107 ns (worst of slow and fast) | routed logic, flow |

SFDR is taken on the level sampled at the end of each 50 ns code period, as a downstream sampler sees it. The spectrum of the continuous output, which includes the settling of each step, fails 62 dBc, because a rising step draws charge from VREF and settles later than a falling one; this was seen in a transistor run of the whole macro at typical with the extracted core and nominal devices, and no bench of the project takes that spectrum. The noise row holds the top plate at its code-512 level; the same estimate is higher toward code 1023, so the row is not the worst over codes.

The project adds rows of its own beside the specification's: the line error at every corner, the level error over mismatch, the carry error without mismatch, the SFDR without mismatch, the output buffer's loop gain at both ends of the range, the sleep current after re-entry and the three power-up rows in the next section but one. The power-down current meets the specification's 2 uA but not the 1.0 uA budget of the design review, which stays open in `signoff/pending`. The logic's share of the active power (11.9 uW) is OpenSTA's estimate at the kit's typical Liberty corner on the routed netlist with its SPEF, because a transistor run of the routed logic through its wake-up could not be completed (`doc/failures/power_routed_logic.md`). The macro's share is a transistor run.

## Timing

The macro takes a code on every rising edge of clk. The input register captures it, the decoder forms the thermometer segment, and the array register switches every bottom plate on the next edge, so out starts to move two clock cycles after the edge that sampled the code and settles within the settling time above.

The pin timing below comes from the flow bench (`signoff sim signoff/sulca.toml flow`, commit e324c83, routed logic with the flow's extracted parasitics), timed by OpenSTA at the kit's slow Liberty corner (1.08 V, 125 C) and fast Liberty corner (1.32 V, -40 C) with a 5 % early and late derate. Times count from the rising edge of clk at the pin. The inputs are driven by an sg13g2_buf_4 and ready is loaded by 20 fF. The slow and fast columns give what the macro itself needs or does, and the second column what your chip must give.

| Parameter | Required of the chip | Slow | Fast |
|---|---|---|---|
| Setup of code[9:0] to the rising edge of clk | code valid within 30 ns after the previous rising edge | -0.70 ns | -0.28 ns |
| Hold of code[9:0] after the rising edge of clk | 1.5 ns min | 0.96 ns | 0.38 ns |
| clk to ready | | 1.35 to 1.54 ns | 0.55 to 0.62 ns |
| Clock insertion delay, clk to the flops | | 0.89 to 1.05 ns | 0.36 to 0.43 ns |
| pd high or rst_n low | 5 ns min | 1.9 ns | 0.8 ns |
| line_sync high | 4 clock cycles (200 ns) min | | |

The setup and hold of code follow from the flow's slack on the paths from the code pins, against the input delays of the constraints (30 ns max, 1.5 ns min). The setup time is 20 ns less the setup slack, and the hold time is 1.5 ns less the hold slack. The setup time is negative because clk reaches the input flops about 1 ns late, through the clock gate and its tree, and the same delay sets the hold time. The macro adds no hold delay of its own, because a delay cell on the code bus would switch with it while the macro sleeps. A flop of your chip that launches code on the same rising edge therefore needs added delay, so that code changes no earlier than 1.5 ns after clk at the pin at your fastest corner.

pd and rst_n are asynchronous and line_sync passes a two-flop synchroniser, so none of the three has a setup or hold time to clk. The pulse of pd or rst_n must reach every flop's reset for the kit's minimum reset pulse of the sg13g2_dfrbpq_1 (0.60 ns at slow and 0.27 ns at fast, at the largest slew of the routed reset net, 0.33 ns and 0.14 ns). The reset net's delay from the pin to the flops spreads by 1.29 ns at slow and 0.51 ns at fast, so the pulse at the pin must be 1.9 ns and 0.8 ns long. These two figures come from one OpenSTA reading of the same routed netlist with pd and rst_n timed from the pin, which the flow bench does not repeat, so the requirement of 5 ns leaves margin for a later routing.

| Event | Response |
|---|---|
| pd rises (asynchronous) | the logic enters SLEEP at once: aen falls, arst closes, the array takes code 0, ready falls, and the clock into the flops is held high |
| pd falls | the release passes a two-flop synchroniser, aen rises, and the array stays in reset for 80 cycles (4.0 us) while VREF settles |
| end of the 80 cycles | arst opens, and one cycle later the array takes the code and ready rises |
| line_sync rises in RUN | after its two-flop synchroniser the array takes code 0 and ready falls, and one cycle later arst closes |
| line_sync falls | arst opens on the next edge after the synchroniser, and the code returns one cycle after that with ready |
| line_sync during the 80 wake-up cycles | ignored |
| rst_n low (asynchronous) | same as pd high |

The reset is closed for one cycle less than the synchronised line_sync pulse, and the top plate and both attenuation nodes are returned to VBOT in that time. Reset and a non-zero code are never applied together, so the reset switches never carry array charge. The output is valid 5 us after pd falls, which includes the synchroniser, the bias start-up, the 80-cycle reset and the first settling.

## Power-up and power-down

Either rail can come up first. Both 3.3 V level shifters, the enable shifter in the bias and the reset-gate shifter in the reset cell, hold a weak sink on the latch node that is low in sleep. With vdd33 up and vdd12 at 0 they therefore settle asleep: the bias and both buffers are off, VREF and out are pulled to vss, and the array reset is closed.

pd and rst_n are vdd12 pins, so neither can be high before vdd12 is. Hold pd high, or rst_n low, from the moment vdd12 starts to rise until both rails are in range, and release it afterwards. The flops of the logic come up in unknown states as vdd12 rises, and the held pin puts them in sleep before the macro can wake. After the release the macro wakes as it does after any fall of pd (Timing, above).

The table gives the vdd33-first sequence (`seq33`, vdd33 ramped in 10 us, vdd12 at 0 for 20 us, then ramped in 2 us with pd following it, routed logic as kit cells) and the vdd12-first sequence (`seq12`, vdd12 ramped in 2 us with pd following it, vdd33 ramped from 2.5 us to 5.5 us, pd released at 7 us, logic co-simulated), with the extracted core.

| Parameter | Limit | typical | slow_cold | slow_hot | fast_hot | split_cold |
|---|---|---|---|---|---|---|
| vdd33 current with vdd12 at 0, last 5 us (nA, project row) | 2 uA max | 0.39 | 0.21 | 1.57 | 32.8 | 0.24 |
| vdd33 current asleep, 5 to 10 us after the vdd12 ramp (nA, project row) | 2 uA max | 0.23 | 0.07 | 1.36 | 32.6 | 0.12 |
| Highest vdd33 current during the vdd12 ramp (uA) | | 0.066 | 0.168 | 0.068 | 0.046 | 0.095 |
| Largest drop of the reset gate below vdd33 over both ramps, early in the vdd33 ramp (V) | | 0.43 | 0.59 | 0.36 | 0.21 | 0.53 |
| Highest level of out over both ramps, early in the vdd33 ramp (mV) | | 109 | 85 | 150 | 162 | 133 |
| Error 5 us after release with vdd12 first, against the level after a later line reset (LSB, project row) | 0.5 LSB max | 0.0016 | 0.0047 | 0.0037 | 0.0004 | 0.0017 |
| Sleep current after re-entry, both rails, wakeup bench (nA, project row) | 2 uA max | 7.29 | 2.86 | 9.20 | 177.5 | 3.54 |

The highest level of out and the largest drop of the reset gate both come early in the vdd33 ramp, with vdd33 between 0.64 V and 0.84 V, before either latch can resolve. out returns to 0 V as the ramp goes on. Through the vdd12 ramp and after it, the reset gate stays at vdd33 and out below 0.1 mV at every corner. When pd rises, the macro falls asleep again, and an NMOS on en33b empties VREF, which is below 1 mV within 0.11 us at typical.

## Choosing VREFIN and decoupling it

The output is VBOT plus g x VREF x code / 1024, where g is the attenuation of the array by its top-plate parasitics and the output buffer's input (0.9656 from the extracted core at typical). The reference buffer copies vrefin onto VREF, and the rppd string taps VBOT at 13/40 of VREF. For the 200 mV to 800 mV span, set vrefin to 0.600 V / g = 0.6214 V. The tap puts VBOT 2.0 mV above g/3 x VREF, and the reset switches pull vtop 0.9 mV below VBOT as they open, so code 0 lands 0.7 mV above 200 mV at typical (200.71 mV at code 0 and 798.99 mV at code 1023 in the function bench of the CI run above).

Because there is no trim, an error in vrefin moves both ends of the span: 1 mV on vrefin moves code 0 by 0.33 mV and code 1023 by 1.29 mV. Feed vrefin from a source of 1 kOhm or less and decouple it at the pin (the testbenches place 82 um x 82 um of cap_cmim, about 10 pF, there). VREF itself is decoupled on chip by 40 pF, which holds its dip on a code step to 8 to 12 mV over the corners and lets the reference buffer recover within the settling time. Do not load VREF or VBOT outside the macro.

## Typical curves

The curves are generated by `make plots` (gnuplot, `sim/plots/plots.tcl`) and committed with that generator. The step, wake-up, noise and spectrum curves come from the tables of the same CI run of commit e8f05de, the rail rejection from the AC run that `make plots` makes itself, and the INL and DNL from a `make model-linearity` run of 30 samples made during development on an earlier revision, before the output buffer was sized for matching. The leaf schematics are printed from xschem by the same target, and the layout picture by `make layout-png`.

![Full-scale step](plots/step.png)

The full-scale step from code 0 to 1023 and back, at typical and at slow_hot, the slowest corner (settle bench, extracted core). The second picture shows the rising step's distance from its final level in LSB, against the 0.5 LSB band.

![Settling tail](plots/step_tail.png)

![Static INL and DNL](plots/inl_dnl.png)

Static INL and DNL of every code from the model with the extracted mismatch of the worst of 30 samples (`make model-linearity`, model). The steps of the INL sit at the major carries, where one thermometer unit takes over from the binary segments.

![SFDR spectrum](plots/sfdr_spectrum.png)

The spectrum of the worst of the ten mismatch samples of the sfdr bench, a -1 dBFS tone at 1.001 MHz in 4096 samples at 20 MS/s, levels sampled at the end of each code period (model).

![Rail rejection](plots/psrr.png)

Ripple at the output for each volt of ripple on a rail, at code 512 and typical, from an AC run of the whole macro with the top plate held for the operating point (`sim/plots/psrr.spice`, extracted core). This is the continuous-time path only. The locked spur rows come from transient runs with the clock running, which agree with it at 5 MHz on vdd12 and at 1 MHz on vdd33 to within 2 dB.

![Wake-up](plots/wakeup.png)

Wake-up at code 1023 from power-down (wakeup bench, extracted core). The reset opens at the end of the 80-cycle wake-up, a line reset follows after the 5 us sample, and pd rises again at 6.6 us, where out is pulled down.

![Noise density](plots/noise.png)

Output noise density of the chain at code 512 (.noise, extracted core). The reset kT/C of the top plate comes on top of it in the noise row.

## Schematics and layout

| Block | Picture |
|---|---|
| Bias with start-up and enable level shifter | ![bias](schematics/bias.png) |
| Reference buffer with the VBOT string | ![refbuf](schematics/refbuf.png) |
| Output buffer | ![outbuf](schematics/outbuf.png) |
| Bottom-plate switch and its driver | ![core_switch](schematics/core_switch.png) |
| Reset switches with their level shifter | ![core_reset](schematics/core_reset.png) |

![Core layout](core_layout.png)

The core is 192.7 um x 111.85 um. Its floorplan, the extracted capacitances and the sizing of the attenuation capacitors are in `doc/core_layout.md`.
