# Power-up failures

Every figure below is from the schematic of the bias, both buffers and the reset cell, run in ngspice on a development testbench that is not part of the project: vdd33 ramped from 0 to vddh in 10 us through 0.5 Ohm, vdd12 held at 0, aen and arst at 0 through 1 kOhm as unpowered logic cells would leave them, the bench reference present, and the array reduced to cap_cmim loads on vtop, va1 and va2. The levels are read 10 us after the ramp ends.

## Level shifters awake without vdd12
Both 3.3 V level shifters took their only pull-downs from the 1.2 V domain: ML3 and ML4 in the bias from aen and its inverter on vdd12, MN1 and MN2 in the reset cell from arst and its inverter on vddf. With vdd12 off their latches were left to leakage and mismatch, and at every corner they settled awake with the reset open:

| Corner | vdd33 current | en33 | rg | VREF |
|---|---|---|---|---|
| typical | 0.96 mA | 2.84 V | 0 V | 0.618 V |
| slow_cold | 0.72 mA | 2.73 V | 0 V | 0.619 V |
| slow_hot | 0.88 mA | 2.72 V | 0 V | 0.618 V |
| fast_hot | 0.26 mA | 2.80 V | 0 V | 0.616 V |
| split_cold | 0.96 mA | 3.14 V | 0 V | 0.619 V |

A narrow, long hv NMOS (0.15 um x 14 um) with its gate on vdd33 now sinks the latch node that is low in sleep: ML11 on latch_a in the bias and MN3 on lsa in the reset cell. Asleep that node is at 0 V, so the sink carries nothing. Awake it pulls the node 0.3 to 0.5 V below vdd33 and carries 5.6 uA per shifter at typical (7.2 uA at fast_hot), 37 uW for both. That droop is what makes the state unique: with the latch opened at the PMOS gate and latch_b forced low, the other side returns within 0.02 V of vdd33 at every corner, so the awake state is no DC solution without vdd12. A sink of 0.15 um x 16 um kept only 2.2 V there at slow_cold, and 0.3 um x 40 um left a second DC state at slow_hot and fast_hot.

With the sinks the same testbench gives:

| Corner | vdd33 current | en33 | rg | out | VREF |
|---|---|---|---|---|---|
| typical | 0.33 nA | 0 V | 3.3 V | 0 V | 0 V |
| slow_cold | 0.16 nA | 0 V | 3.0 V | 0 V | 0 V |
| slow_hot | 1.47 nA | 0 V | 3.0 V | 0 V | 0 V |
| fast_hot | 32.2 nA | 0 V | 3.6 V | 0 mV | 0.4 mV |
| split_cold | 0.19 nA | 0 V | 3.6 V | 0 V | 0 V |

While vdd33 is still below about 0.9 V, before any latch can resolve, en33 follows the rail up to 0.60 to 0.90 V and out rises to 0.07 to 0.16 V. Both return to 0 V as the ramp continues. The reset gate falls 0.6 ns later after arst falls (2.3 ns against 1.7 ns at typical), and split_cold still wakes, with en33 up 0.3 ns after aen. Awake, the droop on lsa leaves the reset gate 1.4 mV above vss at fast_hot, and the drift bench at fast_hot (`signoff sim`, extracted core) gives 0.00039 LSB, against 0.00008 LSB on the landed design.
