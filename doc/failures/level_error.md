# Level error over mismatch

The untrimmed level error of codes 0 and 1023 is held at 12 mV over the 30 mismatch samples of the dnl bench (project row level_error_mismatch). Its spread comes almost all from the output buffer's offset.

## Sinks and input pair too small for the level error
The whole `signoff run signoff/sulca.toml` inside the `.ci/run` of commit a10b9b9 gave a worst level error of 9.19 mV (sample 14), and the one of commit e02f17f gave 12.42 mV (sample 3) and failed the row. Between the two only the VREF discharge switch MD6 was added to the reference buffer. It is off in those runs, but the kit draws the mismatch of each device in netlist order, so one more device gives every later device another draw. The row was therefore met or missed by the draw.
In the output buffer the fold sinks MSINK1 and MSINK2 carry twice the input pair's current at the same gm/Id, so their threshold mismatch reaches the input 1.8 times over, and with 32 um x 1 um they set most of the offset. A development deck of the buffer alone with its bias, in unity gain at 0.2 V and 0.8 V over 30 mismatch seeds at typical (not part of the project), gave an rms offset of 4.77 mV and a worst of 11.3 mV.
The sinks are now 64 um x 2 um and the input pair 60 um x 1 um, each at its former W/L. The sink diode takes four times ibias (MBN 16 um x 1 um, MSINKD 32 um x 2 um), so nb recovers from a slew as fast as before despite the larger gates, and MPCASI and MABPI move to L = 2 um to mirror it at 10 uA. The same deck then gave an rms offset of 2.54 mV and a worst of 6.2 mV. The larger pair adds 5.4 fF to vtop, which lowers the array gain g from 0.9688 to 0.9656 at typical, so VREFIN is restated as 0.600 V / g = 0.6214 V. The Miller capacitors grow from 12.9 um to 13.3 um square to win back part of the phase margin that the larger pair cost.
In the whole `.ci/run` of commit e8f05de the worst sample gives 5.89 mV (sample 3), with the extracted core and the schematic buffers. The same run gives the output buffer 63.5 degrees of phase margin at fast_hot (64.9 before), 77.5 dB of loop gain at 0.2 V at fast_hot (73.8 dB before), and a settling time of 37.6 ns at slow_hot (37.7 ns before). The active power rises from 3.22 mW to 3.29 mW, since the sink diode takes four times ibias.
