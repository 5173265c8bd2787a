# Operating points of the macro benches

Each note names the run that showed the failure (`signoff sim signoff/sulca.toml BENCH --corner CORNER`, extracted core, schematic bias and buffers). CPU times are ngspice's total analysis time of that run.

## Noise bench: va1 and va2 with no DC path
At typical both analyses of the noise bench failed dynamic gmin stepping, true gmin stepping (singular matrix at xoutbuf.ccn and xoutbuf.ccp, with rppd warnings that V(i2,c) exceeded vmax) and source stepping, and took the transient fallback, which left vtop at 0.35 V instead of its 0.5 V hold. The run took 84.1 s. The Miller nodes were only where the stepping broke down. The reset is open in this bench, and va1 and va2 then reach the rest of the circuit only through capacitors and the off reset switches. With the reset closed, or with va1 and va2 held, the same deck converged.
va1 and va2 are now held at vbot through 10 GOhm each, as vtop is held at its code-512 level. Both analyses then end in dynamic gmin stepping, and the run takes 26.5 s with 87.78 uVrms (87.83 uVrms before). At slow_cold the run also reaches a real operating point, in 31.5 s.

## Sleeping output buffer at -40 C
The function and wakeup benches start from the logic's outputs at 0, because d_cosim holds every output low until its first time step. At the operating point the macro is therefore asleep with the reset open, and the logic's own outputs follow 1 ns later. At typical and fast_hot this converged by dynamic gmin stepping, but wakeup at split_cold (174.9 s) and function at slow_cold (442.0 s) needed the transient fallback. The output buffer alone, asleep at split_cold, failed the same way. In power-down zl and zr sit between MTOP and MPCAS, both off, whose other terminals are all at vdd33, and xl sits between MREPN, MREPP and MNCAS2, all off. The tail and the fold nodes d1 and d2 form an island held only by leakage. At -40 C these leakages are too small for a nonsingular Jacobian. Holding zl and zr alone cured the buffer, but the whole macro at slow_cold also needed the tail island and the reference buffer's nbias, a diode-connected node with no current.
Four small PMOS switches on en33 (MOFF10 to MOFF13) now tie zl, zr, xl and tail to vdd33 in power-down, which pulls d1 and d2 up through the input pair, and an NMOS switch on en33b (MD5) ties nbias to vss. A development deck of the sleeping macro alone (not part of the project) then reaches its operating point without the fallback at all five corners, with the reset open or closed. In that deck the sleep current at fast_hot rises by 0.37 nA, and the pdcurrent bench at fast_hot gives 1.599 uA, 0.032 uA of it on vdd33. Wakeup at split_cold now takes 242.2 s with a real operating point, and function at slow_cold 402.2 s. At typical, where both had converged before, function takes 214.4 s (247.9 s before) and wakeup 138.7 s (180.1 s before). With nbias tied low, VREF discharges after the macro falls asleep through its tap string, with a time constant of about 0.65 us at split_cold, where before the charge left on nbias kept MS sinking it. The wakeup bench's sleep current, taken 1.5 us after pd rises again, is therefore 0.023 uA at typical (0.005 uA before), 0.020 uA at split_cold (0.003 uA before) and 0.174 uA at fast_hot (0.175 uA before). The stability bench at fast_hot gives 64.9 degrees of outbuf phase margin.

## VREF left to the tap string in sleep
The sleep-current reading of the wakeup bench needs VREF below 1 mV, so that it reads the settled sleep state and not a discharge. Once MD5 tied nbias low, MS no longer sank VREF in power-down, and its 40 pF discharged through the tap string alone. A whole `signoff run signoff/sulca.toml` of commit a10b9b9 stopped the wakeup figures at all five corners: at typical VREF was still 0.122 V at 8.5 us, 1 us after pd rose at 7.5 us, so the rows wakeup and sleep_reentry had no value.
An hv NMOS of 4 um x 0.45 um on en33b (MD6) now empties VREF in power-down. It is off while the macro is awake, and its drain adds a few fF to the 40 pF of CL. The wakeup bench at typical (`signoff sim`, extracted core) then has VREF below 1 mV 0.11 us after pd rises at 7.3 us, so the sleep window starts 0.5 us after pd rises and the run ended at 8.2 us instead of 9 us. The wake-up bench was shortened again later, and pd now rises at 6.6 us. It gives an error of 0.0014 LSB (0.0014 LSB before) and 0.0073 uA in sleep, in 164 s against 185 s.
