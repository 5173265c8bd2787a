# Logic power-down current

The figures below come from ngspice on the kit's transistor models at fast_hot, with clk at 20 MHz and every code bit toggling as in the pdcurrent bench. "Whole macro" means the pdcurrent deck that `signoff sim signoff/sulca.toml pdcurrent --corner fast_hot` wrote (extracted core, logic as its synthesised netlist of kit cells). "Logic alone" means the same synthesised netlist and stimulus in a development deck without the macro, which is not part of the project.

## Where the current went

The whole macro drew 1.991 uA in power-down (1.959 uA on vdd12, 0.032 uA on vdd33) with the former logic, whose clock gate was a generic latch and AND gate that parked the gated clock low. The logic alone drew 1.819 uA, made up as follows.

| Part | Current |
|---|---|
| Leakage, clk and code static | 1.357 uA |
| clk running, code static | +0.456 uA |
| code toggling, clk static | +0.007 uA |

The code bus was not the cause. The kit flop (sg13g2_dfrbpq_1) takes D through a NAND with RESET_B, so while the flops are held in reset their masters never see the code bus, whatever the clock level. The free-running clock was the cause: it switched the inverter, the latch and the AND gate of the clock gate. The rest is leakage. At fast_hot one sg13g2_dfrbpq_1 leaks 18.6 to 19.8 nA in any state (0.34 nA at typical, 2.0 nA at ss and 125 C, in line with the kit's Liberty figures), and the 51 flops leaked 1.01 uA.

## Fix

The clock now meets a NOR gate first (sg13g2_nor2_1, other input high while asleep), so nothing behind it switches with clk. The NOR drives the kit's latch-based gate sg13g2_lgcp_1, and an inverter after it gives gclk = ~lgcp(~clk, awake), which parks high while asleep. The enable of the gate is the second stage of the wake-up synchroniser, which now runs on the un-gated clock, so the enable changes only on a rising clock edge and OpenSTA sees a clock-gating check on the lgcp cell. The first gated edge is the third rising edge after the release, as before, so the wake-up and line timing did not change (same outputs edge for edge against the former RTL over 40 release phases in Icarus).

The four candidate gates were compared on their own, asleep, with the clock running (logic alone, kit cells).

| Clock gate | Current |
|---|---|
| former latch and AND gate | 0.482 uA |
| sg13g2_lgcp_1 alone, parking low | 0.320 uA |
| inverter, sg13g2_lgcp_1, inverter | 0.535 uA |
| NOR, sg13g2_lgcp_1, inverter | 0.027 uA |

The sequencer's state register now holds aen, arst and ready as its own bits, and Yosys is told not to recode it, which took the flops from 51 to 46. The logic alone now draws 1.143 uA (1.133 uA of it leakage), and the whole macro 1.316 uA (1.285 uA on vdd12, 0.032 uA on vdd33).

## What is left

The 1.0 uA aim is not met. The 46 flops leak 0.86 uA and the 75 gates 0.28 uA at fast_hot, and the core and buffers add 0.17 uA, so leakage alone is above 1.0 uA. Meeting it would take about 15 fewer flops or a switched supply for the logic.
