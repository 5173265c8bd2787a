# Bench failures

Each note names the run that showed the failure. Figures are from `signoff sim` on signoff/sulca.toml or signoff/core.toml, at typical unless a corner is named, with the core extracted and the other blocks and the logic on their schematics.

## Figures that read zero on a dead output
The settle figure timed each step as the last exit from a band around its own final level, so an output that never moved settled in 0 ns. The wakeup and drift figures took the difference of two samples of out, so an output stuck anywhere read 0 LSB.
Each settle step must now cover 90 % of its nominal swing in its own direction, and the wakeup, drift and vdd12-first samples must sit within 30 mV of the code-1023 level. Otherwise sim/figures.tcl stops with an error and prints no figure. The tests hold a flat output, a half swing and a level that walks out of the band, and each must fail.

## Carry bench fed by ideal sources
The core's carry bench fed VREF and VBOT from ideal sources through 90 Ohm and 3.3 kOhm, which stood in for the reference buffer. It now includes the bias and the reference buffer on their schematics, with VREFIN through the bench reference's 1 kOhm and its decoupling.
The worst carry moved from 0.0152 LSB (carry 2) to 0.0154 LSB (carry 12). Every carry moved upward, by 0.002 LSB at carry 1 and 0.013 to 0.014 LSB from carry 9 on. The shift grows with the code, as does the charge that each carry draws from VREF; VREF was not saved in these runs.

## Stability bench with the array reset closed
The stability bench held arst high while it described the array as the reference buffer's load at code 512, so vtop, va1 and va2 sat on VBOT. The reset is now open and vtop is held at 0.5 V through 10 GOhm, as in the noise bench.
With the reset open, va1 and va2 have no DC path, and the operating point failed into ngspice's transient fallback, which left vtop at 0.33 V. A shunt of 100 TOhm on every node (`.option rshunt=1e14`) gave a real operating point with vtop at 0.4995 V. It was replaced by 10 GOhm from VBOT to va1 and to va2, as in the noise bench, which gives the same figures at typical (refbuf 68.99 deg, outbuf 68.43 deg) with a real operating point and changes no other node. The bench's supplies and enable now come through 0.5 Ohm and 1 kOhm like the other benches.
The reference buffer's phase margin moved from 68.91 to 69.00 degrees and its unity-gain frequency from 14.72 to 14.73 MHz. The array is small beside the buffer's own VREF decoupling.

## Transistor logic stalls on the vdd12 ramp
The vdd33-first bench ramps vdd12 under the routed logic as kit cells. With 100 ns steps, ngspice stopped with "timestep too small" at vdd12 between 0.32 V and 0.58 V: at typical with ramps of 2 us, 5 us and 10 us, and at split_cold with ramps of 10 us and 20 us. The runs were `signoff sim` of seq33 and copies of its deck, on this branch and on this branch merged with the level shifters that hold the macro asleep without vdd12. The routed logic alone, without the macro, stopped at the same levels, while a DC sweep of its supply from 0 to 0.6 V passed. Trap integration, reltol 1e-3, gmin 1e-10, itl4 = 100 and a 100 TOhm shunt on every node each left the stop in place.
The vdd12 ramp now takes 2 us with a PWL point every 10 ns (sim/stimuli/ramp12.spice, written by make_vectors.tcl), so the time step stays at 10 ns through the ramp alone. The logic alone then runs through the ramp at typical and split_cold (57 s and 53 s of analysis), and so does the whole bench on the merged level shifters (99 s at typical, 106 s at split_cold).
The stop is not the pivot threshold that made this bench slow at slow_cold (CI run time, section "Pivots below pivtol in the vdd33-first bench"). With pivots down to 1e-15 allowed, a plain 2 us ramp still stopped between 20.56 us and 20.85 us at typical, split_cold and slow_cold, so the 10 ns points stay.

## Supply tone read from the output level
The supply-tone figures take a lock-in of out over whole periods, by the trapezoid rule on ngspice's own timepoints. Where the time step changes inside the window, the rule leaks the 0.5 to 0.8 V output level into the tone. Once spur12 stopped at the end of its code-1023 window (4.6 us), its last step was shortened, and the code-1023 tone at typical read 1.32 uV from a waveform that equals, point for point, the one that gave 0.58 uV in a run to 4.75 us.
The figures now remove the window's mean before the lock-in. The same two runs then give 0.576 uV, and spur33 at typical 149.84 uV in both. A test holds tones of 2 uV and 1 uV on the code levels, sampled in uneven steps with a short last one, and the lock-in without the mean removed misses it by a factor of 3.9.
