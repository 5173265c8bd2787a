Design review
=============

The plan was reviewed before any circuit was drawn. Each reviewer worked a concrete
case through the plan and reported only faults that could be shown with that case.
The table keeps each case, what was changed, and the run that now covers it. A case
whose run is not built yet says so and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The drift budget was stated as 48 nA where 0.293 mV across 1.65 pF in 10 us is
       48 pA. A reset switch leaking 10 nA moves the output by about 100 LSB in 10 us.
     - serious
     - 43 pA into vtop at fast_hot, with va1 counted at 1/8 and va2 at 1/64. The reset
       switches are hv NMOS with their gate driven to vdd33, VBOT side as source and
       junction areas given explicitly.
     - ``drift`` bench at fast_hot, which also prints the slope of vtop
   * - 2
     - Power-down current assumed a stopped clock. With clk running at 20 MHz, about 45
       flops draw roughly 29 uA from clock energy alone.
     - serious
     - The logic gates clk at its input while pd is high.
     - ``pdcurrent`` bench, logic as kit cells, clk running and the code bus toggling
   * - 3
     - The VBOT level at the instant the reset opens stays on vtop until the next line
       reset. VREF 0.5 % low at that edge leaves the whole line 1.7 LSB low, which a
       bench comparing 5 us with 8 us cannot see.
     - serious
     - WAKE lasts 80 cycles, and VREF must be within 0.1 LSB when the reset opens.
     - ``wakeup`` bench compares the level 5 us after release with the level after a
       later line reset, and prints the VBOT error at the opening edge
   * - 4
     - The stock flow's fill list holds decap cells that leak about 0.84 uA by gate
       tunnelling, and a synthesised netlist in the bench never contains them.
     - serious
     - Fill cells only (fill_1, fill_2, fill_4).
     - ``pdcurrent`` bench on the routed netlist with its clock tree and fill cells; the
       ``flow`` bench prints the count of decap cells (0)
   * - 5
     - The corners paired 1.08 V only with 3.0 V. At 1.08 V with 3.6 V, slow NMOS and
       fast PMOS, the enable level shifter's NMOS may fail to overpower its PMOS, so the
       macro never wakes or never sleeps.
     - serious
     - A fifth corner, split_cold. The level shifter's NMOS are sized at that corner.
     - Every row at split_cold; ``wakeup`` also prints the sleep current after pd rises
       again
   * - 6
     - VREF charge was budgeted on a full-scale step. A mid-scale step draws about
       0.26 pC, up to 0.33 pC with parasitics, and dips 20 pF by 14 mV.
     - serious
     - 40 pF or more on VREF and a fast recovery. A VREF-dip term in the model.
     - ``settle`` bench prints the 0 to 512 and 1023 to 512 steps and the VREF dip; the
       ``function`` sequence has mid-scale jumps
   * - 7
     - Settling closed only at typical. The constant-gm current falls to 0.55 to 0.71 of
       typical at slow_cold, so slew and GBW give 44 to 53 ns there.
     - serious
     - outbuf sized for the slow corners, with a class-AB output stage.
     - ``settle`` at every corner; ``stability`` prints outbuf slew rate and GBW
   * - 8
     - The attenuation rule counted the vtop to va1 coupling as load on va1, but it sits
       in parallel with Catt1. Each femtofarad moves every major carry by 0.55 LSB.
     - serious
     - Catt_k + Cx_k = C(va_k)/7, va wiring under 6 fF each, va1 shielded from vtop.
     - Project row ``carry_systematic`` on the ``dnl`` bench without mismatch at every
       corner; ``dnl_major_carry`` on the extracted core once drawn
   * - 9
     - The CPU budget left out the break-before-make drivers and the cost of each deck.
     - minor
     - Benches that do not exercise the sequencer drive the macro's decoded pins from
       the operating point, so they skip the 4 us wake-up.
     - CI prints each bench's CPU time
   * - 10
     - VBOT was a fixed fraction of VREF, so restating VREFIN for another g moved VBOT by
       4 mV.
     - minor
     - VREFIN = 0.600 V / g and the VBOT tap are restated together.
     - ``function`` at every corner, with the code-0 and code-1023 levels printed
   * - 11
     - line_sync entered the sequencer unsynchronised. A falling edge inside a flop's
       setup window can let the state leave LINE while the reset flop still reads high,
       so the code returns while vtop is still tied to VBOT and the whole line is wrong.
     - serious
     - line_sync passes a two-flop synchroniser before any sequencer logic. LINE now
       follows line_sync by two more cycles at both edges, and the shortest pulse stays
       four cycles.
     - ``function`` and ``wakeup`` run the line reset through the synchroniser; the
       ``logic`` bench drives line_sync asynchronously, edges inside the setup window
       included, and the planted fault ``line_sync_bypass`` (one synchroniser flop) fails it

Review of the first landing
---------------------------

The first landing, the whole circuit converting on the schematic, was reviewed from its
netlists, schematics, testbenches and the waveforms of a clean-clone CI run, with a few
extra runs on a copy (a DC sweep of the output buffer in unity gain, and the settle
sequence with a 0.25 ns step).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The output buffer's loop gain at 1 kHz was 58.3 dB with its input at 0.2 V and
       77.4 dB at 0.8 V at fast_hot. Its unity-gain error fell from 3.9 LSB at 0.18 V to
       2.0 LSB at 0.78 V, which bowed the function sequence 0.93 LSB away from its
       endpoint line at fast_hot. The line-error row is judged at typical only, so CI
       passed.
     - serious
     - The nmos cascode bias put the fold nodes at 0.61 V under a gate node at 0.75 V,
       so both nmos cascodes were in triode, and the output nmos left saturation at
       0.2 V. The cascode diode was shortened, the top mirror and the output nmos (with
       its class-AB reference) were doubled. Loop gain is now 73.8 dB or more at both
       ends at every locked corner (CI run of commit e687223) and every crossed corner,
       and the endpoint-line error is 0.145 LSB at fast_hot (extracted core).
     - Project rows ``line_error_all_corners`` (0.5 LSB at every corner),
       ``outbuf_gain_low`` and ``outbuf_gain_high`` (70 dB) on the ``function`` and
       ``stability`` benches
   * - 13
     - pd_current was 1.99 uA against its 2 uA limit at fast_hot, 1.96 uA of it on vdd12.
       The finding read it as the input flops' master latches following the code bus while
       the gated clock parked low, and asked for 1.0 uA or less on the routed netlist with
       its clock-tree buffers.
     - serious
     - Measured on the kit cells at fast_hot, the code bus added only 0.007 uA, because the
       kit flop takes D through a NAND with its reset. The free-running clock added 0.456 uA
       by switching the former latch-and-AND gate, and leakage was 1.357 uA. The clock now
       meets a NOR gate held by sleep, ahead of sg13g2_lgcp_1 and an inverter, so gclk parks
       high and nothing behind the NOR switches asleep. The sequencer's state is held in
       aen, arst and ready (51 to 46 flops). The stock flow's port buffers (9.69 uA) are
       turned off and the clock tree uses sg13g2_buf_1. The routed netlist gives 1.60 uA,
       which meets the specification's 2 uA but not the 1.0 uA budget, because the 46 flops
       leak about 19 nA each at ff and 85 C. The budget stands in ``signoff/pending``.
     - ``pdcurrent`` bench on the routed netlist, rows ``pd_current`` and
       ``pd_current_budget``
   * - 14
     - The active power bench drove the decoded pins, so its 3.03 mW left out the logic's
       own power.
     - serious
     - The ``power`` bench adds the routed logic's power from OpenSTA at the kit's typical
       Liberty corner, with the flow's SPEF, clk at 20 MHz, every code bit toggling each
       cycle and each decoded pin loaded by the switch inputs that it drives. The routed
       logic at transistor level with the macro could not serve: ngspice found no operating
       point for the two joined at typical, and the logic alone took about 10 CPU minutes
       per microsecond and stopped with a time step too small at a clock edge before the end
       of its 80-cycle wake-up.
     - ``power`` bench, row ``active_power``
   * - 15
     - Every xschem leaf was a grid of devices tied by net labels, written by a
       generator, so no topology could be read from it or edited in xschem.
     - serious (deliverable)
     - bias, refbuf, outbuf, core_switch and core_reset are drawn schematics with wires,
       supplies at the top and the size reasons beside the devices. The generator is
       gone. The sorted device lines of each netlist were compared before and after and
       were equal, and the refbuf string keeps its instance names as a bus instance.
     - Every bench reruns on the drawn netlists
   * - 16
     - The settle deck's 5 ns maximum step left 5 ns between points in the settling
       tail. A rerun with a 0.25 ns step gave 33.8 ns at slow_hot where CI printed 34.6 ns.
     - minor
     - The step is bounded at 0.5 ns over the whole run. At slow_hot the same deck gave
       33.13 ns with a 0.25 ns bound, 33.16 ns with 0.5 ns and 34.27 ns with 5 ns
       (schematic, development runs), so the 0.5 ns bound costs 305 s of CPU against
       499 s for 0.25 ns. With the extracted core the CI run of commit e687223 gave
       37.7 ns at slow_hot.
     - ``settle`` bench

Review of the drawn core, the model and the logic
-------------------------------------------------

The landed macro (drawn core, model, logic with its flow, datasheet) was reviewed from its
netlists, schematics, layout script, testbenches, model and constraints, a clean-clone CI
run, and one extra deck on a copy with the buffers, bias and reset cell on their
schematics and vdd33 ramped while vdd12 stayed off. The plan for the chip's edges, the
drawn blocks and the hard macro was then read against the landed design, which gave rows
25 to 28.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - With vdd33 ramped and vdd12 at 0, en33 settled at 2.84 V, the bias and both
       buffers started, VREF reached 0.618 V, the array reset was open and vdd33 drew
       0.96 mA (typical, schematic). Both 3.3 V level shifters took their only
       pull-downs from the 1.2 V domain, so without vdd12 their state was left to leakage
       and mismatch.
     - serious
     - A 0.15 um x 14 um hv NMOS with its gate on vdd33 sinks the latch node that is low
       in sleep (ML11 on latch_a in the bias, MN3 on lsa in the reset cell). Asleep the
       node is at 0 V and the sink carries nothing. Awake it carries 5.6 uA per shifter
       at typical and leaves the awake state no DC solution without vdd12, so the macro
       powers up asleep with the reset closed and out pulled down. The datasheet states
       the power-up order.
     - ``seq33`` at every corner, project rows ``sequence_vdd33_alone`` and
       ``sequence_vdd33_asleep`` (2 uA); ``wakeup`` at split_cold
   * - 18
     - No row held the return to sleep, and pd_current starts asleep from the operating
       point at fast_hot only. The settle, wakeup and drift figures read zero on a dead
       output.
     - serious
     - ``wakeup`` takes the sleep current from 0.5 us after re-entry and fails if VREF
       is then above 1 mV. An NMOS on en33b (MD6) empties VREF in power-down, within
       0.11 us of pd rising at typical, since with nbias tied low only the tap string
       discharged it. Each settle step must cover 90 % of its nominal swing, and the
       wakeup, drift and seq12 samples must sit within 30 mV of the code-1023 level, or
       the figure stops with an error.
     - Project row ``sleep_reentry`` (2 uA) at every corner; the tests of the figures
       with dead-output cases
   * - 19
     - The constraints gave every input one delay of 10 ns for min and max, so hold at
       code[9:0] was timed as if code changed 10 ns after clk, while clk reaches the
       input flops about 1 ns late through the NOR, the clock gate and the tree. The
       datasheet gave no setup, hold or insertion delay.
     - serious
     - code[9:0] has a maximum input delay of 30 ns and a minimum of 1.5 ns, the hold
       time that the datasheet asks of the chip. With a minimum of 0 the hold misses
       were 1.01 ns at slow and 0.40 ns at fast. The datasheet has a timing table from
       the flow's reports.
     - ``flow`` bench prints the setup and hold slack of code at slow and fast, rows
       ``flow_setup_slack`` and ``flow_hold_slack``
   * - 20
     - The untrimmed level error (12 mV) was judged on nominal devices only, while the
       output buffer's pair and sinks give about 2.8 mV sigma at the output.
     - moderate
     - ``dnl`` prints the level error of codes 0 and 1023 in every sample. The first
       whole runs gave 9.19 mV and then 12.42 mV for the worst sample, because one more
       device gave every later device another mismatch draw. The output buffer's sinks
       are now 64 um x 2 um and its input pair 60 um x 1 um, which halves its offset
       (``doc/failures/level_error.md``), and the worst sample gives 5.89 mV.
     - Project row ``level_error_mismatch`` (12 mV, 30 samples)
   * - 21
     - The core's carry bench fed VREF and VBOT from ideal sources through 90 Ohm and
       3.3 kOhm. The stability bench held the array reset closed while it described the
       array as the reference buffer's load at code 512.
     - minor
     - The carry bench is fed by the reference buffer and bias on their schematics, with
       VREFIN through its bench impedance. The stability bench opens the reset and holds
       vtop at 0.5 V and va1 and va2 at VBOT through 10 GOhm each.
     - ``carry`` (signoff/core.toml) and ``stability``
   * - 22
     - A clean clone of the landed main took 23.4 minutes on a quiet 8-core machine, and
       the sequencing benches, three extracted blocks and the extracted macro add to it.
     - moderate (schedule)
     - The benches end at their last reading, slots follow the measured settling, the
       model's agreement runs awake at the decoded pins, the stability bench has no
       transient, the core's sign-off overlaps the flow, and the co-simulated benches
       keep trtol at 7 (``doc/failures/ci_time.md``). A clean clone of commit e8f05de
       passed ``.ci/run`` in 1841 s (30.7 minutes) on a quiet 8-core machine, and commit
       21a75ef in 1808 s. That is still just over the 30-minute aim, so this fault is
       not closed yet.
     - CI prints each run's ngspice analysis seconds and the ten costliest runs
   * - 24
     - The function, wakeup and noise benches reached their operating point only by
       ngspice's transient fallback, which leaves a bistable node wherever it falls.
     - moderate
     - In the noise bench va1 and va2 had no DC path with the reset open, and they are
       now held at VBOT through 10 GOhm. In power-down the output buffer's zl, zr and xl
       and its tail island floated at -40 C, and the reference buffer's nbias had no
       current. Four PMOS switches on en33 tie zl, zr, xl and tail to vdd33, and one
       NMOS ties nbias to vss.
     - ``function``, ``wakeup`` and ``noise`` at every corner with no fallback note
   * - 25
     - Hold delay on the code pins would sit on the code bus and switch with it while the
       macro sleeps (0.13 to 0.26 uA a cell at fast_hot against 0.40 uA of margin).
     - serious
     - No cell on the code pin nets (the flow marks them do-not-touch), and the chip
       gives the 1.5 ns hold time. Delay cells behind kit AND gates held by sleep were
       tried first and gave 2.076 uA at fast_hot by their leakage.
     - ``pdcurrent`` at fast_hot on the new routed netlist
   * - 26
     - The reset cell's level shifter sits inside the drawn core beside va1 and va2, so a
       schematic change alone fails the core's LVS and moving the cell moves the va
       routes that Catt1 and Catt2 are sized to.
     - serious
     - The sink MN3 is drawn west of the reset cell, away from the va1 and va2 pins.
       The wiring on va1 and va2 is unchanged to 0.001 fF (15.413 fF and 32.301 fF, or
       14.337 fF and 31.543 fF without Cx), so Catt1, Catt2 and VREFIN stand.
     - signoff/core.toml (drc, lvs, pex, ``dnl_major_carry`` and
       ``carry_systematic_core``)
   * - 27
     - pd is a 1.2 V pin, so "pd high until both rails are in range" cannot hold while
       vdd33 comes first, and the hazard is the vdd12 ramp that follows, with aen and
       arst from flops in unknown states.
     - moderate
     - The datasheet rule is pd high, or rst_n low, from the moment vdd12 rises until
       both rails are in range. The vdd33-first bench goes on through a vdd12 ramp with
       pd following it and the routed logic as kit cells.
     - ``seq33`` (vdd33 current through both ramps, its peak during the vdd12 ramp)
   * - 28
     - A minimum input delay of 0 on pd, rst_n and line_sync would time them as
       synchronous, add hold cells on the clock-stop and reset nets, and give a Liberty
       arcs that the chip can neither meet nor needs.
     - moderate
     - pd, rst_n and line_sync are false paths in the constraints, with the reason, and
       the datasheet gives their shortest pulse instead.
     - ``flow`` bench; the datasheet's timing table
   * - 29
     - The SFDR rows named no sampling instant, and the continuous output fails 62 dBc.
       The noise row named no code, and holds code 512.
     - minor
     - Conditions stated in the datasheet and README; no circuit changed.
     - ``sfdr`` and ``noise`` rows
