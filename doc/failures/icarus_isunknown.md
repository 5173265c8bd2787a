# Unknown-value test in Icarus

The first run of the logic testbench reported unknown outputs after every clock edge, although every output was 0 or 1. Icarus Verilog 13.0 returned 1 from `$isunknown` on a concatenation of known signals.

The testbench now reduces the outputs with XOR and compares the result with `1'bx` using `!==`, since the reduction gives x for any x or z bit. The reset test compares each output bit with 0 and 1. A copy of the logic whose array register resets to x was used to check that both still count unknown outputs.
