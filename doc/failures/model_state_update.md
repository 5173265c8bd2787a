# Model: state update over a long interval

Two faults in the first `advance` task of `sulca_model.sv` were found by `tests/test_model_sv.tcl`.

The output buffer's slew limit was applied as a straight ramp over the whole interval since the last update. When aen rose after 100 ns of power-down, the interval was 100 ns, so the output jumped to 9 V and then slewed back. The task now slews only until the error reaches the slew rate times the buffer's time constant and settles exponentially for the rest of the interval, which is exact for a fixed target.

The interval before a pin change was also computed with the new pin values, because the always block sees them already changed. The reference then woke during the 100 ns before aen rose. The model now keeps its own copies of aen and arst, runs the interval on those and takes the new pins afterwards.
