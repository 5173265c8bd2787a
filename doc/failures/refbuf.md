# Reference buffer and bias failures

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
