# Routed logic in the active power bench

The first aim was to drive the macro through the routed logic at transistor level in the `power` bench, with clk at 20 MHz and the code bus toggling once the logic had passed its 80-cycle wake-up. Three development decks were run at typical, none of which is part of the project.

| Deck | Result |
|---|---|
| routed logic and macro joined, supplies at full value | no operating point: gmin and source stepping failed, then the transient operating point failed |
| the same with both supplies ramped from 0 over 100 ns | time step too small at 1.375 us, at a clock edge, after 27 CPU minutes |
| routed logic alone, no macro, its pins driven as above | time step too small at 1.225 us, at a clock edge, after about 12 CPU minutes |

The logic alone costs about 30 s of CPU per clock cycle (about 2,000 transistors, and each clock edge ripples through the staggered tree), so the 84 cycles before RUN alone would take about 40 CPU minutes even without the time-step failure.

The bench therefore drives the macro at its decoded pins as before, and its post script adds the logic's power from OpenSTA (`flow/logic_power.tcl`): the routed netlist with the flow's SPEF at the kit's typical Liberty corner, clk at 20 MHz, every code bit toggling each cycle, and each decoded pin loaded by about 4 fF for each switch input that it drives. The logic's figure is therefore a Liberty estimate, while the macro's is a transistor run. The power-down bench still runs the routed logic at transistor level, since its clock stops at the first gate.
