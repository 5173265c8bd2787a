# Reference buffer and bias failures

Every figure below is from the schematic, run in ngspice on the block's own development testbenches at the corner named (typical where none is named) while the block was designed. Those testbenches are not part of the project; the project's testbenches under sim/ cover the same rows.

## refbuf: overshoot tail after the charge pulse
The first cut had a 1.35 pF Miller capacitor and a UGF of 8.2 MHz (PM 52 deg). After a 0.33 pC pulse, vref dipped 7.5 mV, then overshot by 2.3 mV and took 104 ns to stay within 0.3 mV.
The integrator stores the area of the dip and returns it as an overshoot of about UGF (rad/s) times that area, because the closed-loop output impedance is zero at DC.
The fix was to lower the UGF to about 0.5 MHz (CC 16 pF) and to let the output stage carry the fast recovery through 1/gm of M5 (1200 um in weak inversion, 310 uA). The tail is now under 0.2 mV and the 0.3 mV band is reached in 13 to 20 ns.

## refbuf: noise of the bias current in the output stage
With MPO on the ibias node, output noise was 131 uVrms at typical and 69 uVrms at slow_hot after the input stage was enlarged. With an ideal 10 uA reference it fell to 37 uVrms, so the constant-gm current noise, mirrored 31 times into MPO, dominated above the UGF.
The fix is an RC filter on the MPO gate (RF 26 kOhm, CF 2.7 pF to vdd33). Noise is now 30 to 40 uVrms over the corners.

## refbuf: push-pull coupling of the output PMOS
CF was moved from vdd33 to the first-stage output to drive MPO as well as M5. The recovery time constant at slow_hot fell from 8.7 to 8.2 ns, but PSRR at 1 MHz fell from 48 dB to 14 to 16 dB because the MPO gate no longer followed vdd33.
The change was reverted. CF stays on vdd33.

## refbuf: input-pair degeneration for first-stage slew
30 kOhm rppd source resistors with a 30 uA tail were tried to speed up the wake-up slew at the same UGF. The UGF fell to 0.15 to 0.23 MHz, the DC gain to 44 to 47 dB, noise rose to 74 to 81 uVrms and wake-up at slow_hot took 6.4 to 8.4 us.
The resistors were removed. The wake-up was fixed through the bias filter instead, as the next note describes.

## refbuf: wake-up too slow at slow_hot
With RF at 104 kOhm, vref reached 0.06 mV of its final value 4.44 us after aen rose (limit 3.9 us). MPO turned on about 0.4 us late. The output then slewed 100 mV past vrefin while the 10 uA tail recharged the first-stage node, and this error decayed with the 0.35 us loop time constant.
RF was cut to 26 kOhm (70 ns). Wake-up is now 1.5 to 3.5 us over the corners.

## refbuf: nulling resistor value
RZ at 80 Ohm raised the recovery time constant at slow_hot from 8.4 to 8.9 ns. At 4.4 kOhm, a 0.7 mV tail was left at 30 ns. RZ is 1.6 kOhm.

## refbuf: power over budget from the bias current
With the bias at 10.39 uA, the refbuf, which draws 33 units of the bias current, took 1.104 mW at typical. RB was lengthened from 42 to 43 um, which gives 10.03 uA, and the refbuf now takes 1.0999 mW. The string current does not change the supply current because the output stage is class A.


## VREF creeps under the real array switching
With the 0.5 MHz loop and the class-A M5 output, VREF at the end of each 50 ns cycle rose by up to 0.82 mV over the 32-code sequence at typical, and a train of 0.33 pC pulses every 50 ns gave 0.93 mV.
The loop sets the time average of VREF, so the dip area of each step (Q/gm of M5, about 54 pV s) comes back as a tail of about 0.2 mV that decays over 0.3 us, and at 20 MS/s the tails add up to the mean dip, about Q/(gm T).
A larger CL does not help because the dip area does not depend on CL. The fix is a loop that settles within one cycle, with an output stage whose 1/gm keeps the dip area small.

## faster Miller loop on the class-A stage
CC was cut to 1.35 pF with a 40 uA tail (UGF 9.8 MHz, PM 57 deg). The pulse train still left 0.25 mV, and the dip at 30 ns was -2.2 mV instead of -0.18 mV.
With a small CC, M5 is no longer diode-connected through CC at high frequency, so the local 1/gm recovery is lost while the loop is still too slow for the cycle.
The fix was to drive vref from an NMOS source follower inside the loop, as the next note describes.

## push-pull output by coupling the MPO gate to the first stage
With CF from the first-stage output to the MPO gate and the faster loop, PSRR at 1 MHz fell to 21 dB (limit 30 dB), because the MPO gate follows a ground-referenced node and vdd33 ripple becomes output current.
The change was dropped. The PMOS mirrors keep CF to vdd33.

## follower output at 300 uA
An NMOS follower (MF) at 300 uA with a 20 uA tail reached UGF 11 MHz and PM 57 deg, but the pulse train still left 0.2 mV and the noise was 75 uVrms.
The follower current was raised to 360 uA, the second stage to 80 uA so that the gate pole sits above 50 MHz, and the input pair was doubled (M1 and M2 m 8 at 20 uA each). With CC at 1.45 pF and RZ at 3.1 kOhm the train leaves 7 uV at slow_hot, where CC at 1.8 pF had left 0.11 mV.
