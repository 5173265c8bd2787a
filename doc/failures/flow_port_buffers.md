# Port and clock buffers of the stock flow in power-down

The first routed netlist drew 9.69 uA in power-down in the pdcurrent bench at fast_hot (`signoff sim signoff/sulca.toml pdcurrent --corner fast_hot`, extracted core, logic as the routed netlist of kit cells, former clock gate with a latch and an AND gate). The synthesised netlist of the same RTL drew 1.99 uA in the same bench, and 9.66 uA of the 9.69 uA was on vdd12.

The stock flow buffers every port by default. Thirteen input buffers (sg13g2_buf_1) then charged the wiring of the code bus and the reset and power-down lines from vdd12 at every edge of the bench, and the code bus changes every 50 ns. The clock tree added eight sg13g2_buf_4 between clk and the former gate, three of them delay buffers that balanced the latch against the flops, and all of them kept switching at 20 MHz while the macro slept. The ngspice run also took 28 minutes instead of 8 minutes, because the staggered edges through the buffer chains need their own time steps.

The ports are now left unbuffered (DONT_BUFFER_PORTS = 1), because the macro's own pins sit next to the logic. The clock gate now stops clk at its first cell, a NOR gate, so the stock flow finds one sink on clk and builds no tree there (CTS-0041), and every clock buffer sits behind the gate. With both changes and the tree of the next note, the routed netlist draws 1.599 uA in the same bench (1.567 uA on vdd12).
