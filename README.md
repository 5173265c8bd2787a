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

Figures come from one run of `.ci/run` on a clean clone of commit e8f05de with an empty HOME, on a machine with eight cores that ran nothing else: `signoff run signoff/core.toml` (SIGNOFF PASS) and `signoff run signoff/sulca.toml` (SIGNOFF OPEN, with only the project's power-down budget open on `signoff/pending`), 1841 s in all. The core is drawn, so every whole-macro figure simulates the extracted core (capacitance only) with the bias, buffers and logic on their schematics or kit cells. That label is written as "extracted core". The datasheet, `doc/datasheet.md`, gives every row with its conditions and curves.

| Row | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|
| function_typical | at most 1 LSB | 0.073 LSB | typical only | met, extracted core |
| function | at most 12 mV | 0.71 mV | 4.13 mV (fast_hot) | met, extracted core |
| line_error_all_corners (project row) | at most 0.5 LSB | 0.073 LSB | 0.142 LSB (fast_hot) | met, extracted core |
| level_error_mismatch, 30 samples (project row) | at most 12 mV | 5.89 mV (worst, typical sample 3) | typical only | met, extracted core |
| settling | at most 40 ns | 29.6 ns | 37.6 ns (slow_hot) | met, extracted core |
| dnl_major_carry, 30 samples, whole macro | at most 0.5 LSB | 0.296 LSB (worst, typical sample 9) | typical only | met, extracted core |
| dnl_major_carry, 30 samples, core alone | at most 0.5 LSB | 0.318 LSB (worst, typical sample 1) | typical only | met, extracted |
| carry_systematic (project row) | at most 0.15 LSB | 0.016 LSB | 0.113 LSB (fast_hot) | met, extracted core |
| sfdr, 10 samples, levels sampled at the end of each code period | at least 62 dBc | 74.7 dBc (worst, typical sample 2) | typical only | met, model |
| sfdr_stretch, levels sampled at the end of each code period | at least 68 dBc | 74.7 dBc (worst, typical sample 2) | typical only | met, model (stretch) |
| sfdr_nominal, no mismatch, levels sampled at the end of each code period (project row) | at least 62 dBc | 80.2 dBc | typical only | met, model |
| model_agreement | at most 0.3 LSB | 0.124 LSB | 0.134 LSB (fast_hot) | met, model against extracted core |
| spur_1v2 | at most 0.29 mV | 0.0012 mV | 0.0016 mV (slow_cold) | met, extracted core |
| spur_3v3 | at most 1.5 mV | 0.176 mV | 0.215 mV (slow_hot) | met, extracted core |
| wakeup | at most 0.5 LSB | 0.0015 LSB | 0.0038 LSB (slow_hot) | met, extracted core |
| sleep_reentry (project row) | at most 2 uA | 0.0073 uA | 0.1775 uA (fast_hot) | met, extracted core |
| sequence_vdd33_alone (project row) | at most 2 uA | 0.0004 uA | 0.0328 uA (fast_hot) | met, extracted core, routed logic as kit cells |
| sequence_vdd33_asleep (project row) | at most 2 uA | 0.0002 uA | 0.0326 uA (fast_hot) | met, extracted core, routed logic as kit cells |
| sequence_wakeup (project row) | at most 0.5 LSB | 0.0016 LSB | 0.0047 LSB (slow_cold) | met, extracted core |
| drift | at most 0.5 LSB | | 0.00027 LSB (fast_hot only) | met, extracted core |
| active_power, with the logic | at most 4 mW | 3.292 mW | typical only | met, extracted core, logic from OpenSTA (11.9 uW) |
| pd_current | at most 2 uA | | 1.600 uA (fast_hot only) | met, extracted core, routed logic as kit cells |
| pd_current_budget (project row) | at most 1.0 uA | | 1.600 uA (fast_hot only) | open, see `signoff/pending` |
| noise, estimate at code 512 (higher toward code 1023) | at most 200 uVrms | 86.8 uVrms | 98.8 uVrms (slow_hot) | met, extracted core |
| refbuf_phase_margin | at least 60 deg | 69.0 deg | 66.5 deg (fast_hot) | met, extracted core |
| outbuf_phase_margin | at least 60 deg | 66.4 deg | 63.5 deg (fast_hot) | met, schematic |
| outbuf_gain_low and outbuf_gain_high (project rows) | at least 70 dB | 88.3 and 94.9 dB | 77.5 dB (fast_hot) and 89.2 dB (fast_hot) | met, schematic |
| bias_startup | at most 1 us | 0.18 us | 0.20 us (slow_hot) | met, schematic |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | no corner | met, logic RTL with the model; reset test also on the synthesised netlist |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | 0, 20.28 ns, 0.107 ns | worst of slow and fast | met, routed logic |

Every planted fault was caught in that run: the halved Miller capacitors of the output buffer fail `outbuf_phase_margin`, Catt1 drawn at one unit fails `sfdr_nominal` (53.05 dBc), the line_sync synchroniser cut to one flop fails the logic testbench, and the missing via in the core layout fails LVS.

The CI run took 30.7 minutes on eight cores (1841 s; 1808 s for the same work one commit earlier), so it is still just over its 30-minute aim. The benches are shorter than before, but the sequencing benches, the sleep row and the level row were added. The two 30-sample mismatch runs (`dnl` and the core's `carry`) and the function bench at its five corners take more than half of the work. `doc/failures/ci_time.md` says what was cut and what was tried.

A few rows pass with little margin, and one budget is open. The power-down current is 1.600 uA at fast_hot against the design review's budget of 1.0 uA. It is leakage, mostly of the 46 kit flops (about 19 nA each at ff and 85 C); the clock stops at a NOR gate ahead of the clock gate, so nothing switches while the macro sleeps. Settling is 37.6 ns (slow_hot), where VREF dips by 9.2 mV on a step and its recovery sets the output tail. The wiring on va1 is 14.3 fF against a budget of 6 fF, which moves the carries by about 0.11 LSB at the capacitor corners. Every bench reaches a real operating point without ngspice's transient fallback.

## Using it

You need the machine's ngspice, xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with
its stock flow under `FLOW_HOME`, Tcl, gnuplot and rsvg-convert (Debian's gnuplot-nox and
librsvg2-bin, which `.ci/run` installs), the IHP SG13G2 PDK under `PDK_ROOT` (default
`/opt/pdk`), and the `signoff` command.

| Command | What it does |
|---|---|
| `make` | Builds everything (netlists from xschem, the core cell and its layout, the logic for co-simulation, synthesised and routed through the stock flow as kit cells) and runs the whole circuit through the function bench at the typical corner. |
| `make test` | Runs the tests of the project's own measurements, which CI calls. |
| `make layout-png` | Draws `doc/core_layout.png` from the core's GDS. |
| `make plots` | Draws the datasheet's curves in `doc/plots/` and the leaf schematics in `doc/schematics/` from a whole `signoff run signoff/sulca.toml` (`PLOT_RUN`, default `build/signoff/sulca`); `PLOT_RECORDS=build/model/records/linearity` adds the model's INL and DNL. |
| `make model-records` | Runs the model's long records outside CI: full-code INL and DNL and SFDR over 30 mismatch samples, and SFDR against tone frequency (`doc/model.md`). |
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
| vrefin | input | 0.600 V / g = 0.6214 V | bench reference, through its source impedance |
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
synchroniser, which runs on the ungated clock. The sequencer then raises aen and holds the array in reset for 80 cycles while
VREF settles, releases the reset, and one cycle later takes the code and raises ready.
In power-down the clock stops at a NOR gate ahead of the kit's clock gate (sg13g2_lgcp_1),
and the gated clock rests high, so no cell behind the NOR switches while clk keeps running.

Either rail can come up first. Without vdd12 both 3.3 V level shifters settle asleep, so the bias and buffers are off, out is pulled down and the array reset is closed. Hold pd high, or rst_n low, from the moment vdd12 rises until both rails are in range.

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
| `model/` | the real-number SystemVerilog model of the analog part |
| `flow/` | synthesis onto kit cells, the stock OpenROAD flow, the logic's power and the netlist conversion for ngspice |
| `sim/` | one testbench per row, shared includes, stimulus vectors, `figures.tcl`, the model's and logic's bench scripts, and the datasheet curves |
| `lib/` | the measurements (settling, lock-in, carry DNL, loop margin, noise, spectrum) |
| `tests/` | tests of the measurements, the logic's testbenches, their cases, and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the model, the core layout and the notes on design failures |
