# Model block runs: operating point on mismatch samples

The block runs of the model benches (`sim/model/core.spice` and `sim/model/buffers.spice`) were first run with ngspice's default operating-point search. The figures below are from the typical corner, extracted core, schematic buffers.

## Core AC runs
Each of the 25 AC analyses of the core deck recomputes the operating point. With the mismatch models, ngspice failed its direct Newton solve every time and finished by dynamic gmin stepping, about 610 iterations and 3.4 s per analysis, against 190 iterations with the nominal models. One deck then took 85 s.
The deck now sets `.option noopiter gminsteps=0`, so ngspice goes straight to source stepping, which converges in about 100 iterations (0.9 s). The AC results of the two searches agree to 2e-6 of each transfer.

## Buffer deck on mismatch sample 1
The transient of the buffer deck failed with "The operating point could not be simulated successfully" on sample 1, after gmin stepping, source stepping and the transient operating point had all failed. Sample 2 passed. The constant-gm bias has a zero-current solution and the refbuf's rppd string converges slowly from zero volts.
The deck now gives `.nodeset` values at the typical operating point for every bias, refbuf and outbuf node that matters. Sample 1 then converges with two gmin-stepping searches and three direct ones, in 13 s instead of 37 s with source stepping alone.
