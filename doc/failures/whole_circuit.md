# Whole-circuit and bench failures

Each note names the run that showed the failure. Every figure is from the schematic.

## Array gain restated for the real buffer input
The first whole-circuit function run at typical gave 198.0 mV at code 0 and 809.7 mV at code 1023, a span 2 % wide. The core had been sized with 40 fF for the output buffer input, where the buffer measures about 5.5 fF, so g is 0.9773 and not 0.956.
VREFIN was restated to 0.6139 V and the VBOT tap to 19 of 58 units. The next run gave a level error of 0.66 mV.

## Reference creeping up under switching
In the same function run, code 0 stayed at 198.0 mV while the error of the high codes grew with time to 0.8 LSB at full scale (line error 1.026 LSB, limit 1.0). VREF, saved in a rerun, settled at 0.62657 V before the codes and rose by 0.84 mV over 1.6 us of switching. The reference buffer's loop crosses unity near 0.5 MHz, and each switching pulse leaves a tail of about 0.15 mV that decays over 0.3 us, so the tails stack at 20 MS/s.
The reference buffer now drives VREF from an NMOS source follower inside a 12 to 17 MHz loop, so each step's error is removed within the cycle (see the reference buffer notes).

## Reset never asserted in co-simulation
The logic held every output at zero in its first co-simulation because rst_n was low from time zero and the asynchronous reset never saw a falling edge in Icarus.
Every bench now starts rst_n high and pulls it low at 10 ns, so the reset has an edge.

## VBOT disturbed by the line reset
The wake-up bench at typical gave 0.63 LSB between the level 5 us after release and the level after a later line reset. VBOT was within 0.004 mV of its final value when the wake-up reset opened, but rose by 0.44 mV when the line reset closed on vtop and recovered with about 0.34 us, from the 49 kOhm of the tap against about 7 pF. The line reset opened after 150 ns, so the line kept the error.
The string now carries 28 uA in units 10 um wide, which puts the tap near 4.9 kOhm and the recovery near 35 ns.

## Transient stops at code edges of the vector-driven benches
The power and dnl benches, which drive the decoded pins from a d_source file, stopped with "timestep too small" at a code edge, each time naming vrefin, the reference buffer's input. Moving the edge times off round values did not help. The bench reference reached vrefin through 1 kOhm into the input gate alone, so that node had almost no capacitance.
Decoupling the bench reference with 10 pF let one power run finish, but the dnl run still stopped at 2.8 us. Every stop fell on a pre-scheduled d_source event feeding a dac_bridge, which the co-simulated logic never produces. The driven benches now take plain PWL sources with 150 ps edges, written by the same vector generator, and they run through. The 10 pF stays, as a bench supply would have it.

## Noise bench operating point
The first noise run failed its operating point because vtop has no DC path with the reset open. The bench now holds vtop at its code-512 level through 10 GOhm, which adds about 4 uVrms above 1 kHz.
The noise analysis still aborted with "too many iterations" until its input source had an AC magnitude. The deck now sets it to 1 for .noise and back to 0 for the capacitance run.

## Logic as kit cells too slow for long runs
The synthesised logic, 135 kit cells, took about 84 s of CPU for 300 ns in ngspice, about 14 s a clock cycle, so a power run through the 80-cycle wake-up would take about 25 minutes. The power-down bench keeps the kit cells because its clock is gated. The active power bench drives the decoded pins instead, so the logic cells' own power is not in that figure.

## Unknown code bus at slow_cold
The function bench at slow_cold read 799 mV for every code. Its direct operating point failed, because the logic's outputs are unknown before Icarus runs, and ngspice fell back to a transient operating point. The d_source of the code bus then never delivered its values, so the code bus stayed unknown and every bottom plate went to VREF. The wake-up bench passed at that corner only because its code was 1023. The edges of the control pins also passed through the bridges' unknown band, and Verilog counted 0 to X and X to 1 as two rising edges, so the wake-up count ran short.
The code bus is now a set of PWL sources written by the vector generator, and every bridge into the logic has one threshold at vdd/2. The function bench at slow_cold then gave 0.46 mV. Its operating point still falls back to the transient method, which signoff notes, and the logic's reset then sets every state.

## Reset off current not readable on the extracted core
The drift bench read the off current of the three reset switches from device probes such as @n.xdac.xcore.xreset.xmr0.nsg13_hv_nmos[ids]. Magic renumbers the devices of the extracted core, so these probes no longer exist once the layout is simulated.
A schematic copy of the reset cell now sits beside the macro in the drift bench, with the same gate drive and its nodes held by sources at the code-1023 levels of vtop, va1 and va2 (0.8, 0.8 and 0.73 V from a solution of the extracted capacitance network). Its off current at fast_hot is 0.016 pA against 0.013 pA from the old probes on the schematic.
