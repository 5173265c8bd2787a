# Real-number model

`model/sulca_model.sv` is a real-number SystemVerilog model of the analog part of SULCA: the capacitor array with its attenuation network, the reset switches and VBOT tap, the reference buffer's response to the charge that the array draws, and the output buffer. It is driven at the decoded pins that the logic produces, and its output `out` is the line voltage in volts. The logic bench instantiates it with its defaults, and the model benches (`sfdr`, `agree` and the long records) load a parameter file that they write from block runs of the same corner and mismatch sample.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| therm[14:0] | input | logic | thermometer units on vtop, unit k on when the code's top four bits exceed k |
| mid[2:0] | input | logic | first binary segment on va1 (4, 2 and 1 units) |
| lsb[2:0] | input | logic | second binary segment on va2 (4, 2 and 1 units) |
| arst | input | logic | high ties vtop, va1 and va2 to VBOT |
| aen | input | logic | high enables the buffers; low pulls out to ground |
| out | output | real | line voltage in V |

The file uses `timescale 1ns / 1ps`, compiles with `iverilog -g2012 -Wall` and passes `verilator --lint-only -Wall --timing` without a warning.

## How the output is computed

### Array

While the reset is open, the charge on vtop, va1 and va2 is conserved, so the node voltages obey C v = q with the capacitance matrix

| | vtop | va1 | va2 |
|---|---|---|---|
| vtop | cap_top + cap_att1 + cap_cross + sum of the thermometer units | -cap_att1 | -cap_cross |
| va1 | -cap_att1 | cap_va1 + cap_att1 + cap_att2 + sum of the mid groups | -cap_att2 |
| va2 | -cap_cross | -cap_att2 | cap_va2 + cap_att2 + cap_cross + sum of the lsb groups |

cap_top, cap_va1 and cap_va2 are everything else from each node to a fixed potential: wiring, the reset switches, the output buffer's input on vtop and the termination unit on va2. cap_cross is the wiring between vtop and va2. The model inverts the matrix once, at time 0, and a plate of capacitance c on node n that steps by dV moves vtop by c R(vtop, n) dV, where R is the inverse. This product is the plate's weight, and the weights of a 3-bit segment are therefore computed rather than assumed binary.

When arst falls, the model holds vtop at VBOT + pedestal, together with the weight of the plates then on and VREF at that instant. From then on

    vtop = vtop_held + VREF(t) x (weight of the plates on) - VREF_held x (weight of the plates held)

and while arst is high, vtop follows VBOT = vbot_tap x VREF.

### Reference

VREF rises towards `vref` with the time constant `ref_wake_tau` after aen rises and is 0 while aen is low. Whenever the plates change, the model computes the charge that VREF supplies. A plate that turns on takes its whole new charge, (plate + c) VREF less c times the step of its node, and a plate that stays on takes the change that the moving node above it causes. VREF then drops by `ref_dip` times that charge and recovers with `ref_tau`. A plate that turns off draws nothing. A step that moves the nodes down while plates stay on returns charge and raises VREF.

### Output buffer

The buffer's DC output is read from its measured transfer table (`buf_points` pairs `buf_inK`, `buf_outK`, linear between points and beyond the ends), or is `buf_gain` x vtop + `buf_offset` when no table is given. The output slews at `buf_slew_rise` or `buf_slew_fall` while its error exceeds the slew rate times `buf_tau`, and then settles exponentially with `buf_tau`. With aen low, out is 0.

### Time steps

The model updates its state exactly over each interval since the last update, at every pin change and otherwise every 0.1 ns while the sum of the output error, the VREF dip and the VREF wake error exceeds 10 mV, every 0.5 ns down to 0.1 mV and every 2 ns below that. It stops at 1 nV. A value of out read between updates is therefore up to 0.5 ns old while the error is under 10 mV and up to 2 ns old once it is under 0.1 mV, which `tests/test_model_sv.tcl` allows for. A 4096-code record at 20 MS/s runs in about 15 s of CPU in Icarus.

## Parameters

The defaults are the design values. The array and buffer figures come from the block runs of the `agree` bench at typical (extracted core, schematic buffers, in the CI run of commit 21a75ef), and VREF, the VBOT tap and the pedestal are those that the design sets, VREF = 0.600 V / g and VBOT + pedestal = 200 mV. The block runs measure a pedestal of -0.92 mV at typical, so the transistors put code 0 about 1 mV above the model's default. With the defaults the logic bench, which holds every settled level within 0.5 LSB of 200 mV + code x 600 mV / 1024, finds no failure (`signoff sim signoff/sulca.toml logic`), and it uses the model as it is. A parameter file, named by the plusarg `+sulca_params=FILE`, replaces any of them. Each line holds a name and a value in SI units. An unknown name, a line with more or fewer fields, a missing file, a table with one point or with inputs that do not rise, and a time constant or slew rate that is not positive stop the simulation with `$fatal`.

| Name | Default | Meaning |
|---|---|---|
| cap_therm0 to cap_therm14 | 97.55 fF | coupling of each thermometer plate to vtop |
| cap_mid0 to cap_mid2 | 1, 2 and 4 x 97.55 fF | coupling of each mid group to va1 |
| cap_lsb0 to cap_lsb2 | 1, 2 and 4 x 97.55 fF | coupling of each lsb group to va2 |
| plate_* (same names) | 22 fF per unit | rest of the plate's capacitance that VREF charges |
| cap_att1, cap_att2 | 113.48 fF, 113.62 fF | attenuation capacitors with the wiring beside them |
| cap_cross | 0.109 fF | wiring from vtop to va2 |
| cap_top, cap_va1, cap_va2 | 53.84 fF, 12.0 fF, 120.7 fF | rest of each node to a fixed potential |
| vref | 0.6214 V | settled VREF |
| vbot_tap | 0.325 | VBOT / VREF |
| pedestal | -1.96 mV | vtop less VBOT after the reset opens |
| ref_dip | 19.4 mV/pC | VREF dip per charge drawn |
| ref_tau | 2.84 ns | VREF recovery time constant |
| ref_wake_tau | 0.35 us | VREF rise after aen, not measured by the block runs |
| buf_gain, buf_offset | 1, 0 | buffer transfer when no table is given |
| buf_points, buf_inK, buf_outK | none | buffer transfer table, up to 128 points |
| buf_slew_rise, buf_slew_fall | 126 V/us, 179 V/us | buffer slew rates |
| buf_tau | 2.66 ns | buffer settling time constant |

## Block runs

A model bench is one command, `tclsh sim/model/model.tcl TASK`, that signoff runs once for every corner and sample. It writes its own decks in the run folder, each including signoff's header (models, temperature, seed and supplies) and the listed cells, in which the core is the extracted core with the sample's mismatch. It runs ngspice on one thread, reads the results, writes `model.params`, compiles the model and runs it in Icarus. Any ngspice error, a missing result, or a model that did not read its parameter file stops the bench with a non-zero exit. Nothing is reused between runs.

`sim/model/core.spice` holds the extracted core at its decoded pins, with VREF fed as the reference buffer holds it (90 Ohm and 40 pF) through a current probe and VBOT through 3.3 kOhm. The reset is open, and vtop, va1 and va2 are held at VBOT by 10 GOhm for the operating point. Twenty-five AC runs at 100 kHz follow: VREF moving with every plate at ground, VREF moving with one plate on VREF (21 runs), and 1 A injected into vtop, va1 and va2 in turn. The injection runs give the node impedance matrix Z, so the capacitance matrix is Im(Z^-1) / omega, and the node voltages H of a plate run, per volt of VREF and less the run with no plate on, give the plate's coupling to every node as Re(Z^-1 H / (j omega)). No fit is involved, and the matrix comes out symmetric within 3e-28 F in the runs below. The change of the VREF probe current gives the charge that the plate draws. The output buffer's input load, from the buffer deck, is added to vtop, and each plate's coupling to its own node is then set so that the model's network gives the plate's whole vtop weight, the couplings to the other nodes included. A transient then closes the reset at 10 ns and opens it at 310 ns, and the pedestal is vtop less VBOT between 380 and 400 ns, scaled by the output buffer's load.

`sim/model/buffers.spice` holds three circuits, each with its own bias: the output buffer in unity gain twice and the reference buffer. The first output buffer is swept from 0.15 V to 0.85 V in 20 mV steps for the transfer table and takes 1 A of AC current at its input at 0.2 V, 0.5 V and 0.8 V for the input load. The second steps from 0.2 V to 0.8 V and back into 2 pF, and gives the slew rate from 20 % to 80 % and the time constant of the tail between its last exits from 10 mV and 1 mV, averaged over both directions. The reference buffer with its own bias gives VREF and VBOT, and 0.26 pC drawn from VREF in 2 ns, the charge of a mid-scale step, gives the dip per charge and the time from the lowest point until the dip has fallen to 1/e.

The core deck takes about 26 s of CPU and the buffer deck about 11 s at typical.

## Benches

| Bench | Row | What it does | Figures |
|---|---|---|---|
| sfdr | sfdr, sfdr_stretch | 4096 codes of a -1 dBFS tone of 205 cycles (1.00098 MHz at 20 MS/s, 205 is odd and so coprime with 4096), one code per 50 ns, decoded to the pins, after 256 codes of the same record. Each code is sampled 10 ps before the next one arrives, as a downstream sampler sees it. `lib/spectrum.tcl` takes the FFT and the worst spur of all bins but DC and the tone, and rejects a record that is not coherent or not a power of two long. | sfdr_dbc, spur_bin, tone_dbfs, tone_mhz and the block-run figures |
| agree | model_agreement | The 32 codes of the function sequence, mid-scale jumps included, on transistors by `sim/model/agree.spice`, which drives the decoded pins from PWL sources in 50 ns slots and starts awake from the operating point, so the run skips the wake-up and line reset that the `function` bench covers. The decoded pins are saved and replayed into the model at the instants where they cross half the supply, 5 us late so that the model's VREF has woken first, and both are read 1 ns before the array takes the next code. | agree_lsb (worst difference, LSB = 0.6 V / 1024), agree_code, agree_mean_lsb |

The benches drive the model through `model/sulca_model_tb.sv`, which replays rows of `drive TIME_NS AEN ARST THERM MID LSB` (the pins as integers) and writes out at each `sample TIME_NS` row, in rising time. A garbled row or a row that goes back in time stops it.

## Results

All figures in this section are model figures, with parameters from block runs of the extracted core (capacitance only, with the sample's mismatch where there is one) and the schematic bias and buffers. The agreement compares those with the whole circuit on transistors with the same extracted core.

### Agreement with the transistors

The agree bench of the CI run of commit e8f05de, at each corner. The difference is model less transistors, over the 32 settled levels of the function sequence, and the specification's limit is 0.3 LSB. The last column is ngspice's analysis time of the corner's three decks, with the machine shared by the rest of the run.

| Corner | agree_lsb | Worst code | Mean difference (LSB) | Array gain | Pedestal (mV) | VREF (V) | Analysis time |
|---|---|---|---|---|---|---|---|
| typical | 0.124 | 682 | +0.064 | 0.96555 | -0.92 | 0.6203 | 130 s |
| slow_cold | 0.062 | 682 | +0.033 | 0.96879 | -0.69 | 0.6207 | 179 s |
| slow_hot | 0.060 | 383 | +0.041 | 0.96873 | -0.70 | 0.6202 | 179 s |
| fast_hot | 0.134 | 682 | +0.086 | 0.96155 | -1.21 | 0.6195 | 141 s |
| split_cold | 0.085 | 1022 | +0.051 | 0.96546 | -1.00 | 0.6205 | 162 s |

Every level of each run is in `agree.txt` in its run folder. The model sits slightly above the transistors at every corner, most at fast_hot. The transistor run drives the decoded pins and starts awake, and the function bench reaches the same codes through the logic after its wake-up. Their levels differ by tens of microvolts, part of which is ngspice's tolerance (`doc/failures/ci_time.md`).

### SFDR

The sfdr bench of the same CI run gives the row's 10 mismatch samples. The specification's limits are 62 dBc, and 68 dBc for the stretch row.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| sfdr_dbc | 79.52 | 74.66 | 78.98 | 79.62 | 78.02 | 76.82 | 77.27 | 76.89 | 79.52 | 77.90 |
| worst spur bin | 1025 | 615 | 615 | 1230 | 615 | 410 | 410 | 615 | 410 | 1845 |

The worst sample gives 74.7 dBc, so both rows are met. Without mismatch the model gives 80.2 dBc (project row sfdr_nominal). The tone lands within 0.05 dB of -1 dBFS of the ideal 0.3 V amplitude, because each sample's VREF and array gain scale it.

## Long records

The records run outside CI through `sim/model/records.toml`, which adds two benches to `signoff/sulca.toml`. `sim/model/records.tcl` gathers each sample's figures into a table under `build/model/`.

| Command | Record | Table |
|---|---|---|
| `make model-linearity` | every code held 200 ns, INL against the endpoint line and DNL, and SFDR at 1 MHz, for 30 mismatch samples at typical | `build/model/linearity.txt`, with each sample's levels in its run folder (`linearity.txt`) |
| `make model-tones` | SFDR at ten tones from 0.1 MHz to 10 MHz for two mismatch samples at typical | `build/model/tones.txt` |

Both records below were run at typical with the extracted core's mismatch and the schematic buffers of an earlier revision, before the output buffer's input pair and sinks were enlarged for matching, and were not run again. They are model figures.

`make model-linearity` (17 minutes on two cores, 33 CPU minutes) gave, over 30 samples:

| Figure | Worst | Mean | Best |
|---|---|---|---|
| INL against the endpoint line | 0.54 LSB (sample 20) | 0.27 LSB | 0.12 LSB |
| DNL | 0.36 LSB (sample 7, code 128) | 0.21 LSB | 0.12 LSB |
| SFDR at 1 MHz | 67.3 dBc (sample 20) | 76.2 dBc | 80.3 dBc |

In every sample the worst DNL falls on a major carry, and the worst of the 30 is close to the 0.360 LSB worst carry that the transistor `dnl` bench gave over its own 30 samples on the same revision (extracted core). The two worst SFDR figures come with the two worst INL figures, and the worst spur is the second harmonic (bin 410) or the third (bin 615) in 20 of the 30 samples. The best samples reach 80.2 dBc with the spur on bin 863, which is the SFDR of the ideal 10-bit codes of this record (80.18 dBc), so there the quantization of the tone sets the figure. Sample 20 misses the specification's 68 dBc stretch row and meets its 62 dBc row, and the 10 samples of CI (seeds 1 to 10) all meet both.

`make model-tones` (4 minutes on two cores) gave the SFDR at ten tones from 0.10 MHz to 9.995 MHz for samples 1 and 2:

| Tone (MHz) | 0.10 | 0.25 | 0.50 | 1.00 | 1.50 | 2.00 | 4.00 | 6.00 | 7.99 | 9.995 |
|---|---|---|---|---|---|---|---|---|---|---|
| sample 1 (dBc) | 77.36 | 77.29 | 77.29 | 77.29 | 77.29 | 77.36 | 77.29 | 77.29 | 77.29 | 77.29 |
| sample 2 (dBc) | 76.67 | 76.61 | 76.61 | 76.61 | 76.61 | 76.67 | 76.61 | 76.61 | 76.61 | 76.61 |

The SFDR does not depend on the tone. Each code settles well within its 50 ns before it is sampled, and every odd cycle count visits the same set of codes in another order, so the sampled spectrum is that of the static transfer with its spurs moved to other bins. The static levels alone would give exactly the same figure at every odd cycle count, so the 0.07 dB more at 0.10 MHz and 2.00 MHz comes from what is left of the settling in those samples.

## Planted fault

`tests/faults/catt1_unit_width.patch` draws Catt1 at 8 um x 8 um, the size of one unit, in `layout/core.tcl` instead of 9.315 um x 8 um. The `[[fault]]` entry rebuilds the layout and runs the project row `sfdr_nominal` on it, one model run at typical without mismatch, which costs one set of block runs instead of the ten of the `sfdr` row.

In the CI run of commit e8f05de the faulted copy gave 53.05 dBc with the worst spur on bin 213, against 62 dBc, where the design gives 80.2 dBc. The row fails, so the fault is caught. An earlier development run of the `sfdr` row itself on a patched copy gave 53.05 dBc and 53.04 dBc for mismatch samples 1 and 2.

## Limits of the model

The model holds what sets the settled levels and the sampled spectrum. It leaves out the following:

- the output buffer's input capacitance changes with its input level (0.16 fF from 0.2 V to 0.8 V at typical and 0.69 fF at fast_hot, block runs of the `agree` bench), and the model uses the value at 0.5 V;
- VBOT is a fixed fraction of the settled VREF and does not dip;
- the VREF wake time constant is not measured by the block runs;
- settling is one slew phase and one time constant, so the output buffer's second pole and the VREF overshoot are not modelled;
- there is no noise.

The first two change settled levels, and the agreement at every corner bounds them. The others change only the waveform between samples.
