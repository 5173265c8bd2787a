# SULCA

SULCA is a 10-bit, 20 MS/s switched-capacitor DAC hard macro for an image-sensor readout
chip on IHP SG13G2. It drives the column test-injection and black-level line, a 2 pF on-chip
load, from 200 mV to 800 mV. It sleeps between frames behind a power-down pin with a defined
wake-up, resets its top plate in every line blanking, and has no trim.

The conversion is a split-segmented charge divider of cap_cmim units. Fifteen thermometer
units of 64 LSB sit on the top plate. Two 3-bit binary segments hang below it, each behind an
attenuation capacitor of about 8 Cu/7, so a unit on each lower node weighs exactly 1/8 of a
unit on the node above. Every bottom plate is switched to VREF or ground, so switching charge
returns to a supply and never to the output.

```
                 vrefin (bench reference, 1 kOhm)
                    |
  vdd33 --> bias --+--> refbuf --> VREF (40 pF) ----+
            |  en33, ibref      |                   |
            |                   +--> VBOT tap --+   |
            |                                   |   v
            |                    reset switches +-> core: 15 + 7 + 7 units, 21 switches
            |                                         |  vtop
            +--> ibout ----------------------------> outbuf --> out (2 pF)
                                                      ^
  clk, code[9:0], pd, rst_n, line_sync --> logic -----+ therm, mid, lsb, arst, aen, ready
```

## Results

Figures come from one CI run of `.ci/run` on a clean clone of commit e687223 with eight
cores: `signoff run signoff/core.toml` (SIGNOFF PASS) and `signoff run signoff/sulca.toml`
(SIGNOFF OPEN, everything open is on `signoff/pending`), 39 minutes in all and 262 CPU
minutes of analysis. The core is drawn, so every whole-macro figure below simulates the
extracted core (capacitance only) with the bias, buffers and logic on their schematics or
kit cells. That label is written as "extracted core". The output buffer's rows and the bias
start-up do not involve the core and are schematic. The worst corner is the one with the worst
figure; mismatch samples run at typical only.

| Row | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|
| function_typical, line error of the 32-code sequence | at most 1 LSB | 0.065 LSB | typical only | met, extracted core |
| function, level error against 200 mV + code x 600 mV / 1024 | at most 12 mV | 1.01 mV | 4.36 mV (fast_hot) | met, extracted core |
| line_error_all_corners (project row) | at most 0.5 LSB | 0.065 LSB | 0.145 LSB (fast_hot) | met, extracted core |
| settling, full-scale step to 0.5 LSB | at most 40 ns | 29.4 ns | 37.7 ns (slow_hot) | met, extracted core |
| dnl_major_carry, 30 mismatch samples, whole macro | at most 0.5 LSB | 0.360 LSB (worst sample) | typical only | met, extracted core |
| dnl_major_carry, 30 mismatch samples, core alone (`signoff/core.toml`) | at most 0.5 LSB | 0.363 LSB (worst sample) | typical only | met, extracted |
| carry_systematic (project row), no mismatch, whole macro | at most 0.15 LSB | 0.016 LSB | 0.113 LSB (fast_hot) | met, extracted core |
| carry_systematic_core (project row), no mismatch, core alone | at most 0.15 LSB | 0.015 LSB | 0.115 LSB (fast_hot) | met, extracted |
| spur_1v2, 20 mV at 5 MHz on vdd12 | at most 0.29 mV | 0.0012 mV | 0.0016 mV (slow_cold) | met, extracted core |
| spur_3v3, 20 mV at 1 MHz on vdd33 | at most 1.5 mV | 0.150 mV | 0.184 mV (slow_hot) | met, extracted core |
| wakeup, error 5 us after release | at most 0.5 LSB | 0.0013 LSB | 0.0042 LSB (slow_cold) | met, extracted core |
| drift over 10 us after a reset | at most 0.5 LSB | | 0.00008 LSB (fast_hot only) | met, extracted core |
| active_power, every bit toggling | at most 4 mW | 3.17 mW | typical only | met, extracted core, logic cells excluded |
| pd_current, clk and code running | at most 2 uA | | 1.99 uA (fast_hot only) | met, extracted core, logic as kit cells |
| noise, estimate from .noise plus kT/C | at most 200 uVrms | 87.8 uVrms | 99.5 uVrms (slow_hot) | met, extracted core, estimate |
| refbuf_phase_margin, loaded by the core | at least 60 deg | 68.9 deg | 66.4 deg (fast_hot) | met, extracted core |
| outbuf_phase_margin | at least 60 deg | 68.4 deg | 65.0 deg (fast_hot) | met, schematic |
| outbuf_gain_low (project row), loop gain at 1 kHz, input 0.2 V | at least 70 dB | 84.4 dB | 73.8 dB (fast_hot) | met, schematic |
| outbuf_gain_high (project row), loop gain at 1 kHz, input 0.8 V | at least 70 dB | 92.5 dB | 86.7 dB (fast_hot) | met, schematic |
| bias_startup | at most 1 us | 0.18 us | 0.20 us (slow_hot) | met, schematic |
| spur_1v2_stretch | at most 0.15 mV | 0.0012 mV | 0.0016 mV (slow_cold) | met, extracted core (stretch) |
| sfdr, model | at least 62 dBc | | | pending, the model is not built |
| sfdr_stretch, model | at least 68 dBc | | | not measured, the model is not built |
| model_agreement | at most 0.3 LSB | | | pending, the model is not built |
| logic_bench, logic_reset | 0 | | | pending, not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | | | pending, the flow is not built |

The core passes the kit's KLayout DRC deck with no error, matches its schematic in Magic and
netgen, and both planted faults are caught in that run (the halved Miller capacitors of the
output buffer fail `outbuf_phase_margin`, and the missing via in the layout fails LVS). Its
extracted capacitances, the sizing of the attenuation capacitors and the reference for the
extracted g are in `doc/core_layout.md`, and the crossed corners in `doc/crossed_corners.md`.
The drift bench also prints the off current of the reset switches, read from a schematic copy
of the reset cell held at the code-1023 levels, with va1 weighted by 1/8 and va2 by 1/64: 0.016
pA at fast_hot against a budget of 43 pA.

The CI run is above its 30-minute aim. The two 30-sample mismatch runs set its length: the
whole-macro `dnl` bench takes 79 and the core's `carry` bench 69 of the 262 CPU minutes. The
carry bench holds each code for 50 ns instead of the 100 ns of the macro's bench, because the
top plate settles within a few nanoseconds, and the settle bench bounds its step at 0.5 ns,
which costs about 60 % of a 0.25 ns bound with the same figure.

A few rows pass with little margin. The power-down current is 1.99 uA at fast_hot, almost all
of it on vdd12. While the clock is gated low, the input flops' master latches stay
transparent, so the toggling code bus keeps switching them. Settling is 37.7 ns at slow_hot.
The extracted bottom-plate routes add about 15 fF to each plate, so VREF dips by 8.4 mV on a
step, where a development run on the schematic core showed 5.3 mV. In the settle run at
slow_hot of that CI run, VREF then overshoots by about 1.6 mV between 12 and 21 ns and the
output tail follows its recovery: 1.4 LSB from final at 30 ns and 0.4 LSB at 39 ns. The wiring on va1 is
14.3 fF against a budget of 6 fF, which moves the carries by about 0.11 LSB at the capacitor
corners. The active power figure excludes the logic cells' own power, because the bench drives
the decoded pins directly.

## Using it

You need the machine's ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys, Tcl and the
IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), and the `signoff` command.

| Command | What it does |
|---|---|
| `make` | Builds everything (netlists from xschem, the core cell and its layout, the logic for co-simulation and as kit cells) and runs the whole circuit through the function bench at the typical corner. |
| `make test` | Runs the tests of the project's own measurements, which CI calls. |
| `make layout-png` | Draws `doc/core_layout.png` from the core's GDS. |
| `make crossings` | Runs each block's shortest bench at the crossed corners of `sim/crossings/`, outside CI. |

`signoff` is the project's sign-off tool, and the project needs it. `signoff run
signoff/sulca.toml` runs every bench at the five corners with a 30-sample mismatch run where
matching matters, and holds each figure to the specification. `signoff run
signoff/core.toml` checks the drawn core (DRC in the kit's KLayout deck, LVS in Magic and
netgen, capacitance extraction) and runs its carry bench on the extracted netlist. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
`signoff/pending`, which lists every row not met or not built with its reason. While you work,
`signoff sim signoff/sulca.toml BENCH --corner typical` runs one bench at one corner.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd12 | supply | 1.08 to 1.32 V | logic, pre-drivers |
| vdd33 | supply | 3.0 to 3.6 V | bias, buffers, reset gate drive |
| vss | ground | 0 V | |
| vrefin | input | 0.600 V / g = 0.6194 V | bench reference, through its source impedance |
| out | output | 0.2 to 0.8 V | into 2 pF, pulled to vss in power-down |
| clk | input | 1.2 V | 20 MHz sample clock, may keep running in power-down |
| code[9:0] | input | 1.2 V | sampled on the rising edge of clk |
| line_sync | input | 1.2 V | high during line blanking, synchronised inside |
| pd | input | 1.2 V | high puts the macro to sleep, asynchronously |
| rst_n | input | 1.2 V | asynchronous logic reset |
| ready | output | 1.2 V | high while out follows code |

The analog macro `sulca` in `spice/sulca.spice` takes the decoded pins (therm, mid, lsb,
arst, aen) from the logic `sulca_logic` in `rtl/`.

## Operation

A code is captured by the input register, decoded and captured again by the array
register, so every bottom plate switches on the same clock edge, two cycles after the code
was sampled. When pd falls, the clock gate opens and the release passes a two-flop
synchroniser. The sequencer then raises aen and holds the array in reset for 80 cycles while
VREF settles, releases the reset, and one cycle later takes the code and raises ready.

In line blanking, line_sync passes its own two-flop synchroniser. The array takes code 0 on
the next edge and the reset closes one cycle later. When line_sync falls, the reset opens and
the code returns one cycle after that. The reset is closed for one cycle less than the
synchronised line_sync pulse, which must last four cycles or more.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | the leaf schematics, drawn in xschem |
| `layout/` | the core layout, drawn by a Magic Tcl script, and its two leaf cells |
| `spice/` | the core array above its leaves, and the top level |
| `rtl/` | the logic in SystemVerilog |
| `flow/` | synthesis onto kit cells and the netlist conversion for ngspice |
| `sim/` | one testbench per row, shared includes, stimulus vectors, and `figures.tcl` |
| `lib/` | the measurements (settling, lock-in, carry DNL, loop margin, noise) |
| `tests/` | tests of the measurements, their cases, and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review and the notes on design failures |
