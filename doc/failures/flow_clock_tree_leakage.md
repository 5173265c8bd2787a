# Clock tree leakage in power-down

The stock flow builds the clock tree from sg13g2_buf_4 unless told otherwise. The tree rests while the macro sleeps, so it costs only leakage, but at fast_hot one sg13g2_buf_4 leaks about 17 nA against about 6 nA for an sg13g2_buf_1 (ngspice operating point of one cell with its input at either level, 1.32 V, 85 C, ff).

The logic alone, asleep with clk and code static, drew 1.647 uA with a tree of 17 sg13g2_buf_4 and 1.415 uA with the tree built from sg13g2_buf_1 (CTS_BUF_LIST), against 1.133 uA for the synthesised netlist (ngspice operating point at fast_hot of a development deck that holds only the logic, which is not part of the project). Timing does not need the stronger buffer at 20 MHz, and the worst setup slack stayed at 14.4 ns.

What the routed netlist still adds is 0.28 uA of leakage. The stock flow clones the inverter behind the clock gate next to each of the 44 flops it clocks (repair_clock_inverters), and adds 21 sg13g2_buf_1 to the tree (six of them delay buffers that balance the wake-up synchroniser against the gated flops) and eight to the nets sleep_n and aen.
