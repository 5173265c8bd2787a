# Model: parameter names compared in a case statement

The first `sulca_model.sv` chose the parameter to set from its name with a `case (name)` statement on a SystemVerilog string. Icarus Verilog 13.0 compiled it without a warning, but at run time vvp printed "%cmp/u operand width mismatch" for the comparisons and the run went on with parameters that did not match the file. The model gave 0.316 mV per code where the block runs gave 0.586 mV.
The names are now compared in an if-else chain. `tests/test_model_sv.tcl` runs the model on a parameter file with a known answer for every level, so a parameter that is not taken fails the test.
