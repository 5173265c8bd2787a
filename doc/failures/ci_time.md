# CI run time

The CI run must pass within 30 minutes on eight cores, and it ran over. Each note below names the runs behind its figures. They are `signoff sim` runs of one bench at one corner on signoff/sulca.toml or signoff/core.toml, with the extracted core, the bias and buffers on their schematics and, in the vdd33-first bench, the routed logic as kit cells. "Before" is commit f588360. CPU times are ngspice's total analysis time. The machine was shared with other runs, so the same run can read a third more or less at another time. Before and after figures are therefore compared in pairs run side by side, and iteration counts, which do not depend on the load, come from copies of the decks with `rusage all`.

## Agreement bench repeated the function bench
The agree bench ran the function deck itself on transistors at every corner, with its 4.5 us of wake-up and line reset through the co-simulated logic, and then the model. That sequence was paid for twice at every corner, once in the function bench and once here.

The transistor run is now a deck of its own in the model folder. The macro starts awake at its operating point and is driven at its decoded pins with the function bench's 32 codes in 50 ns slots after the reset opens, and each level is read 1 ns before the next code. The model replays the run's own pins 5 us late, because its VREF rises from 0 with ref_wake_tau while the transistors start with VREF settled. The block runs of the core and the buffers (about 25 s) are unchanged.

| Corner | Transistor run before | after | Iterations before | after |
|---|---|---|---|---|
| typical, side by side | 214.0 s | 81.0 s | 33,656 | 13,092 |
| slow_hot | 392.1 s | 91.8 s | | |
| slow_cold | | 115.7 s | | 11,376 in the transient |

| Corner | agree_lsb before | after | Worst code before | after | Mean difference before | after |
|---|---|---|---|---|---|---|
| typical | 0.0786 | 0.1149 | 682 | 682 | +0.042 | +0.054 |
| slow_hot | 0.0547 | 0.0563 | 1018 | 511 | +0.007 | +0.034 |
| slow_cold | | 0.0647 | | 682 | | +0.031 |

The model's levels moved by less than 0.7 uV. The transistors' levels moved by -21 to +1 uV at typical and by -39 to -3 uV at slow_hot, most after large rising steps. Development runs of both decks at slow_hot, which saved v(xdac.vref) and v(xdac.vbot) and are not part of the project, narrow this down:

- VREF and VBOT before the first code agree within 0.1 uV.
- The logic's pins cross 47.86 ns before each reading and the driven pins 48.91 ns. Read at the same time after the pins, the levels still differ by up to 23 uV.
- With reltol 1e-5 in both decks the agreement becomes 0.037 LSB, and the levels still differ by 0.3 to 19 uV at the same time after the pins.
- At the readings VREF is up to 27 uV higher in the function deck, at the same time after the pins.

VREF therefore recovers from each step differently after the 5 us wake-up than from the operating point, and part of the spread is ngspice's tolerance (reltol 1e-4 is 60 to 80 uV on the output). What makes VREF recover differently was not found.

## Slots longer than the settling
dnl held each carry code 100 ns, settle held each step 200 ns after a lead of 0.7 us, and the dnl, carry, settle and supply-tone runs went on past their last reading through a closing full-scale step.

Most timepoints of a dnl run fall just after the codes change (2044 of 2831 within 10 ns at typical), and the rest are bounded at 5 ns, so its slot length costs little. The settle run is bounded at 0.5 ns throughout and costs in proportion to its length.

The levels of the 100 ns dnl run at slow_hot were read as if each slot were shorter. At 80 ns every level sat within 1.44 uV of its value at 100 ns and the worst carry moved by 0.0004 LSB, and at 70 ns by 7.0 uV and 0.0018 LSB. The same reading of the 200 ns settle run at slow_hot gave every settling time within 0.01 ns for slots of 120 ns and more, and within 0.06 ns at 80 ns. dnl slots are now 80 ns and settle slots 120 ns, settle's first step follows the reset by 0.1 us, and every one of these runs stops at its last reading.

| Bench and corner | Figure before | after | Iterations before | after | CPU side by side before | after |
|---|---|---|---|---|---|---|
| dnl, typical | carry_dnl 0.01593 LSB, level error 0.9834 mV | 0.01610 LSB, 0.9830 mV | 13,039 | 12,359 | 97.5 s | 96.3 s |
| dnl, slow_hot | carry_dnl 0.10500 LSB | 0.10465 LSB | | | 87.9 s | 52.4 s, at other times |
| settle, slow_hot | 37.689 ns | 37.694 ns | 10,273 | 6,665 | 87.7 s | 58.5 s |
| carry of the core, typical | 0.01542 LSB | 0.01542 LSB | 12,393 | 12,013 | 69.1 s | 66.2 s |
| spur12, typical | 1.1645 uV | 1.1645 uV | 5,154 | 4,759 | 20.5 s | 18.3 s |
| spur33, typical | 0.14984 mV | 0.14984 mV | 5,149 | 4,755 | 34.0 s | 33.3 s |

No single carry of dnl moved by more than 0.0010 LSB at slow_hot or 0.0004 LSB at typical. The core's carry bench reads the top plate, whose level 45 ns after a code still sat 12 uV (0.020 LSB) from its value at 49 ns at typical, so its 50 ns slots stay.

Each bench that starts awake spends 1,500 to 2,000 iterations in dynamic gmin stepping before its operating point (2,044 of 12,359 in dnl at typical). Going straight to source stepping (`noopiter gminsteps=0`) failed at typical, fell back to a transient start and moved the worst carry to 0.01675 LSB, so the stepping stays.

## Pivots below pivtol in the vdd33-first bench
At slow_cold the seq33 run took 1688 s against 65 s at typical, for the same work: 1344 accepted and 64 rejected timepoints and 3774 iterations, against 1326, 51 and 3490. Of the 1688 s, 1496 s went to factorising the matrix, 0.40 s an iteration against 2.3 ms at typical, and 12 s to reordering it (0.43 s at typical). With vdd12 at 0 the routed logic's nodes are held by leakage alone, and at -40 C some pivots fall below Sparse's absolute threshold of 1e-13. Sparse then reorders the matrix around them, and the fill-in stays for the rest of the run. On copies of the run's deck over its first 3 us, pivtol at 1e-15, 1e-17, 1e-20 and 1e-30 cut the factor time from 45.6 s to between 0.6 s and 1.0 s, with the same 282 iterations and waveforms within 2 nV and 0.04 pA.

The deck now sets pivtol to 1e-18. The run takes 102 s at slow_cold with the same 1344 timepoints and the same figures (off33_ua 0.00021502 against 0.00021503, asleep33_ua 7.5005e-05 against 7.5009e-05), and 90 s to 99 s at the other four corners.

The 10 ns steps of the vdd12 ramp still hold 929 of the 1344 timepoints. With the small pivots allowed, a plain 2 us ramp still stopped with "timestep too small" between 20.56 us and 20.85 us at typical, split_cold and slow_cold, so the steps stay.

## Order of the runs
A run of `signoff run signoff/sulca.toml -j 3`, stopped after 12 minutes, started function at typical, slow_cold and slow_hot, then at fast_hot and split_cold as those ended, then settle at its five corners, then dnl's mismatch samples 1 to 7 before any of its corners. That order is the order of the rows that need the runs, each row's corners in the order of the corner list: the locked rows of signoff/sulca.limits.toml first, then the project's own rows of signoff/sulca.toml. The order of the bench list does not count. In the whole `.ci/run` of commit e02f17f the sequencing runs, which only the project's rows need, started last, between 1441 s and 1543 s into the sign-off, and the last of them (seq12 at split_cold, 158 s) ended the spec check at 1701 s while most cores were idle. The sequencing rows now stand first among the project's rows, ahead of the carry rows' five short dnl runs.

## Whole runs over 30 minutes
After the changes above, whole `.ci/run` runs on a clean clone, with an empty HOME on this 8-core machine while it ran nothing else, took 1888 s (commit e02f17f, which also failed the level row) and 1829 s (commit d1be8c0). The CI run of commit a10b9b9 on the project's CI machine took 1918 s. Every run is bound by the total work of the two sign-offs, since their runs keep all eight cores busy: ngspice's "Total analysis time" follows the wall clock, and 16 copies of one spur12 run took 62 s against 31 s for 8 copies. The figures below come from those runs and from pairs of copies of one run's deck run side by side, each pair with the same load.

- The stability bench ran a fourth buffer copy through a 500 ns transient for the slew rate, which no row holds, and the operating point was solved twice. At slow_cold a copy of its deck took 153 s, of which the AC part alone took 67 s. The slew rate is now read from the settle bench's full-scale steps, and the transient is gone. The faults check, which reruns this bench at every corner with the halved Miller capacitors, went from 245 s to 48 s.
- The core's sign-off needs no logic, so it now starts as soon as the netlists and the layout are built and overlaps the flow. In the run of commit d1be8c0 it ended at 832 s instead of 996 s.
- signoff starts the runs in the order of the rows that need them (see above). The sequencing rows now lead the project's rows, so the spec check of that run ended with the short dnl corner runs instead of seq12.
- The vdd12-first bench now ramps vdd33 from 2.5 us to 5.5 us instead of 3 us to 8 us and releases pd at 7 us, and the wake-up bench's line reset follows its 5 us sample at 5.6 us. Both readings and their checks are unchanged. seq12 at typical has 6127 timepoints instead of 7721, and wakeup 5835 instead of 7082.
- ngspice cuts trtol from 7 to 1 once XSPICE devices are present, so the three benches with the co-simulated logic ran at a seventh of the truncation-error tolerance of the others. With `.option xtrtol=7` the function bench at typical took 7317 timepoints instead of 10184 and 224 s instead of 296 s side by side, and its levels moved by at most 7 uV (line error 0.0730 against 0.0748 LSB, level error 0.708 against 0.710 mV).
- In the core's carry bench at typical Sparse reordered around pivots below 1e-13, and the fill-in doubled (11200 against 5458). With pivtol at 1e-18 a copy of its deck took 77 s instead of 84 s with the same 12013 iterations, and vtop moved by 4 nV. The same option made the dnl bench slower (88 s against 79 s, fill-in 6948 against 4087), so only the carry bench sets it.
- The schematic pictures, the layout picture and the AC curve of the datasheet are drawn beside the sign-off instead of after it, and the build runs with eight jobs.

Three other changes were tried on copies of the decks and dropped. A digital clock from an XSPICE oscillator in place of the clock source, which would have removed the clock edges' breakpoints, stopped the wakeup run with "timestep too small" on en33 at 0.65 us as the macro woke. KLU in place of Sparse found the carry bench's matrix singular. Nodesets on ten nodes of the bias, the level shifter and the references did not let the dnl bench's operating point converge without dynamic gmin stepping (2051 against 2044 iterations), and spice3 gmin stepping, a larger gminfactor and source stepping took as long or failed.

The whole `.ci/run` of commit 21a75ef took 1808 s on the same machine, and that of commit e8f05de, which only moves the tests beside the sign-off, 1841 s, with the same figures to the last digit. The core's sign-off ended at 837 s and 791 s, the macro's spec check took 1526 s and 1585 s, and its faults check 68 s and 64 s. Two runs of the same work thus differ by 33 s, and both are just over the 30-minute aim. The runs are bound by the total work: the two 30-sample mismatch runs (`dnl` and the core's `carry`, 70 runs of 60 s to 100 s each when run alone) and the function bench at five corners take more than half of it, and in the dnl run at typical a sixth of the iterations (2044 of 12359) go to dynamic gmin stepping before the transient starts.
