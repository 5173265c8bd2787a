# Hold delay on the code bus in power-down

With a minimum input delay of 0 on code[9:0], the hold check at the input register failed by 1.01 ns at slow and 0.40 ns at fast (OpenSTA on the routed netlist of the stock flow, kit Liberty, 5 % derate). The clock reaches those flops through the NOR gate, the clock gate, two levels of buffers and an inverter, 0.9 to 1.05 ns at slow, while code reaches them straight from the pin. The stock flow then put three sg13g2_dlygate4sd3_1 in series on every code bit, the first one on the pin net itself, so 30 delay cells would have switched with the code bus while the macro slept.

The first fix put a kit AND gate (sg13g2_and2_1, other input sleep_n) in front of every input flop and kept the code pin nets untouched, so that the hold repair had to place its cells behind the gates, where they rest in sleep. The routed netlist of that development change, which was not committed, had exactly that: each code pin drove only its gate, and the 30 delay cells sat between the gates and the flops. The power-down current in the pdcurrent bench at fast_hot (`signoff sim signoff/sulca.toml pdcurrent --corner fast_hot`, extracted core, routed logic as kit cells) rose from 1.599 uA to 2.076 uA, above the specification's 2 uA, from the leakage of the delay cells and gates. No kit delay cell gives more delay for its leakage than sg13g2_dlygate4sd3_1, and the fast corner alone needs two of them on every bit, so a leaner choice of cell would not have restored the margin.

The hold time is now the chip's. The datasheet asks for 1.5 ns after clk at the pin, the constraints give code that minimum input delay, and the flow adds no cell (hold slack of code 0.54 ns at slow and 1.12 ns at fast). The AND gates were removed again. The code pin nets stay untouched (flow/code_nets.tcl), so a later hold miss at code shows as negative slack instead of as delay cells on the code bus. The pdcurrent bench at fast_hot reads 1.602 uA on the new routed netlist.
