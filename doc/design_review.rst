.. --------------------------------------------------------------------------------------------------------------------
.. design_review.rst : HOOD design review, failing cases and their fixes
.. --------------------------------------------------------------------------------------------------------------------

HOOD design review
==================

1. Findings
-----------

The plan was reviewed before any circuit was drawn, by hand estimate from the kit's model files, with each finding
worked as a concrete failing case. A second reading of the plan and the specification added case S1. The table
below gives each case, its severity, the fix taken into the plan, the test or run that covers it, and where it stands.
A case is closed when that test or run has been made with its figures in range. Figures name their run and say
whether they come from the schematic or from an extracted layout. Unless a row says otherwise, "the CI run" is CI on
a clean clone at commit 88db9f5 (`bash .ci/run`, empty HOME), where every bench of hood.toml simulates the extracted
clamp core, the extracted header and the extracted power-good block, and signoff/hood_macro.toml the whole extracted
macro; every figure of hood.toml's rows in it equals that of the CI run at commit c6f178e, but the flow's slacks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 22 16 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - With one rppd ballast the ramp is steepest while the rail is low. At ff_hot the detector lags the rail by
       0.16 V with the rail at 0.4 V, the subthreshold inverter lifts N_G by 0.1 to 0.26 V, and the 3 mm clamp
       at 105 C draws from 0.05 to several mA during a normal wake-up.
     - High
     - Two-step trickle: S0a alone, at most 0.8 mA at every corner, for 25 cycles, by which a normal wake-up's rail
       is past about 0.5 V, then S0b.
       Lag margin budgeted at every corner, ff_hot binding. Trigger NMOS long enough to hold N_G at a low rail.
     - wake at every corner: iclamp_peak_ma, lag_max_mv, vng_peak_mv; the crossings
     - Closed at the four corners (signoff run of hood.toml in the CI run): iclamp_peak_ma at most 0.0412
       (ff_hot), lag_max_mv at most 172 (ss_cold), vng_peak_mv at most 109 (ss_cold). Closed at the six crossings
       (make crossings on the drawn header, doc/crossings.rst): iclamp_peak_ma at most 0.044 (ff, 1.32 V, 105 C,
       wcs), lag_max_mv at most 222 (ff, 1.32 V, 0 C, wcs), where N_G peaks at 77 mV.
   * - R2
     - The detector's rhigh and the ballasts' rppd move apart over corners against a fixed decap, so the ratio of
       detector to ramp time constants spans 2.2 : 1 and does not track.
     - Medium
     - Tracking is not claimed. The lag is budgeted per corner (R1).
     - The datasheet's detector time constant and lag window, from the wake runs at each corner
     - Closed (doc/datasheet.rst, section 8): the model bench fits the detector's time constant on the extracted
       core at each corner, from 159 ns (ff_hot) to 369 ns (ss_cold) at the corner's supply, and the wake runs give
       the lag and the margin to the inverter PMOS's threshold at each corner, 206 mV at ff_hot, the binding one,
       inside the 0.2 V that the design's budget asks (the CI run; at commit a95da79, with the idle rail lower, it
       was 198 mV).
   * - R3
     - An EN synchroniser behind the idle clock gate never sees EN rise, and a clock stopped after S3 leaves the
       header on when EN falls.
     - High
     - Synchronisers and the gate's enable on the free-running clock. EN low and RST_N low clear every segment and
       PG asynchronously, and release through the synchroniser.
     - seqtb: EN after a long idle, the clock stopped in each state, TIMEOUT clearing on EN low
     - Closed (signoff run of hood.toml, row seq_bench, 0 failures): seqtb's cases en_after_idle (S0a on the
       third clock edge after EN at four clock phases, after 10 us idle), stopped_clock_en and stopped_clock_rst
       (every output clear within 1 ns of EN or RST_N low, with the clock stopped in each state) and
       timeout_clears; the reset test finds no unknown output on the synthesised netlist (row seq_reset).
   * - R4
     - d_cosim draws no supply current, so the iq bench would read about 14 uA while 24 clocked flops make about
       30 uA.
     - High
     - Only the synchronisers and the pg_raw filter are clocked in ON, the rest behind the kit's clock gate. The
       iq bench runs the sequencer as the macro places it, the flow's final netlist, on the kit's cell netlists.
     - iq at tt: iq_ua and iq_logic_ua
     - Closed at tt (`signoff sim signoff/hood.toml iq --corner tt` on the tree of commit a263eb3): iq_ua 12.75, of
       which the logic on the kit's cells 10.13 (iq_logic_ua), most of it the flow's clock tree on the wake gate's
       clock, and the analog core 2.62, each from a run of its own. A scratch run of the synthesised
       sequencer alone with the clock stopped in ON, outside CI and not committed as a bench, read 0.024 uA for
       the logic against 2.25 uA clocked.
   * - R5
     - The main segments switch blind into a shorted or loaded rail, and ON has no exit: a short carries about
       1 A until the timeout, a 20 mA load during the ramp makes S1 slew the rail fast enough to fire the clamp.
     - High
     - S1 to S3 only after pg_raw has held 4 cycles on the trickle alone. pg_raw low for 8 cycles after S1 goes
       to FAULT with every segment off and TIMEOUT held until EN falls.
     - The mode benches at tt: a short from before EN, 20 mA in the ramp, 200 mA and a short in ON; the same
       cases in seqtb
     - Closed on transistors at tt (rows mode_short, mode_load_ramp, mode_overload, mode_short_on in the CI run,
       all with 0 failures): into a 0.1 ohm short TIMEOUT comes 10.1 us after EN with 1.56 mA from the supply
       (averaged over 10 ns, against the trickle's 1.68 mA) and the main segments never on; a 20 mA load in the
       ramp holds the rail at 87 mV and times out with S1 off; 200 mA in ON takes the rail 19 mV under the trip
       and faults 702 ns after the load; a 0.1 ohm short in ON faults in 462 ns, the header carrying about 1 A
       after a spike of a few amperes as the bench's ideal switch closes. Closed in logic too (row
       seq_bench, 0 failures): seqtb's cases short_from_en (TIMEOUT exactly 250 cycles after S0a, S1 to S3 never
       on), load_ramp, short_in_on and overload_in_on (FAULT on exactly the 8th low sample, TIMEOUT held until EN
       falls), on the model.
   * - R6
     - With open-loop steps, EN to PG is a count, so the model agrees with the transistors whatever its analog
       parameters.
     - Medium
     - The model's wake-up time is EN to pg_raw's first rise, and S1 waits for pg_raw.
     - model at each corner, clean and with a halved ballast
     - Closed (row model_wake in the CI run): the model's EN-to-pg_raw time is within 2.0% of the transistors'
       at every corner (2.00% at ff_hot, where the idle rail differs). With S0a's ballast drawn at half its length
       the time fell alike in both on the header at L = 0.13 um, 2.624 to 2.020 us in the model and 2.627 to
       2.021 us on transistors at tt (the model bench on the patched copy by signoff sim). On the drawn header that
       fault is caught by s0a_current (B1).
   * - R7
     - The hold budget does not add up: 250 ns times 0.56 is 140 ns, and a balanced inverter holds N_G for only
       97 ns at ff_hot.
     - Medium
     - Rail at most 2.6 V at 110 ns at ff_hot, inverter switching point at 0.6 of a 2 V rail or more, and hold_ns
       measured to the gate voltage that carries 1.33 A.
     - tlp at ff_hot and ss_hot: vrail_110ns_v, hold_ns
     - Closed (signoff run of hood.toml, extracted core): vrail_110ns_v 1.19 V (ff_hot) and 1.35 V (ss_hot),
       hold_ns 111.9 and 111.7 (the CI run); at the crossings vrail_110ns_v is at most 1.44 V (ss, 1.08 V, 105 C, bcs).
   * - R8
     - A rail-slope limit at 0.5 V cannot be met without pushing the ss_cold ramp past 3 us, and S1 closes a
       57 to 98 mV gap in about 10 ns whatever its gate slew.
     - Low
     - The slope limit is replaced by the lag margin of R1. The S1 step is held to 0.12 V or less with the rail at
       0.9 VDD or more.
     - wake at ff_hot and ss_hot: vstep_s1_mv
     - Closed (signoff run of hood.toml in the CI run, header at L = 0.3 um with its 2/2 um weak pull-down):
       vstep_s1_mv 81.9 (ff_hot) and 66.0 (ss_hot).
   * - S1
     - The only configuration is of kind models, so nothing holds the drawn clamp core to DRC and LVS. A core
       drawn with a spacing error or with unconnected finger gates still clamps under the limits, because the
       budgets leave 0.4 V of margin, and is released. The plan also has no script for LU.b and the wide-metal
       spacing rules, and a 3 mm finger array inside only a guard ring can put N+ more than 20 um from a tie.
     - High
     - The drawn core gets its own configuration of kind analog with DRC, LVS and the extracted stress rows, and
       the project's own script measures LU.b and wide-metal spacing on it in CI. Both come with the layout.
     - The analog configuration of the clamp core (signoff/hood_esd.toml) and the rule script (layout/rules.drc,
       make rules)
     - Closed: signoff run of hood_esd.toml in the CI run gives zero DRC errors, an LVS match and cdm_core at
       most 1.651 V (ss_hot), catches the planted layout fault by LVS, and signs off; the rule script measures LU.b
       5.1 um at worst and no wide-metal spacing error (make rules). The header, drawn since, has its own
       configuration (B1, B2).

2. Points from the first circuit's landing
------------------------------------------

The review at the first circuit's landing found no serious fault and left three points for the next steps. The
table below gives each point, its action and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Point
     - Action
     - State
   * - L1
     - The iq bench is CI's critical path, some 20 minutes for 5 us of the whole macro with 137 kit cells.
     - Shorten it without changing what it measures.
     - Closed: the print step that capped ngspice's time step went from 0.5 to 5 ns; the bench ran 720 s in place
       of 1136 s with iq_ua 8.7004 against 8.7012. It still set CI's length (952 s on the drawn header), so it now
       runs the analog core, with the sequencer in d_cosim, and the synthesised logic side by side, in 265 s for
       8.8540 against 8.8604 uA (design notes, section 5); the whole CI run took 6.8 minutes on 8 cores.
   * - L2
     - At ff_hot the idle rail floats at 0.77 V, so that corner never exercises R1's low-rail region.
     - The crossings at 0 C start from a rail near 0 V and cover it.
     - Closed: at ff, 1.32 V, 0 C with wcs passives the rail stands at 0.12 V when EN rises, lag_max_mv is 207
       and iclamp_peak_ma 0.024 (make crossings).
   * - L3
     - Two documents folders, and Python generators in a Tcl project, with nothing that checks the generated
       schematics.
     - One doc/ folder; one Tcl generator, checked in make test.
     - Closed: doc/ holds every document; xschem/gen/schematics.tcl writes hood_div, hood_pgcmp and hood_clamp, and
       make test regenerates them into build/ and fails on any difference.

3. Points from the review of the landed specification
------------------------------------------------------

The landed macro was run outside the project on its extracted clamp core at the crossings, under larger and
negative pulses and asleep. No row was missed; three points followed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Point
     - Action
     - State
   * - L4
     - cdm_core can't be judged by signoff run: its deck has no supply node, and the locked row had no reason
       for that.
     - The lock gives the reason; the project copies it and drops the pending row.
     - Closed: signoff run of hood_esd.toml in the CI run judges cdm_core at the four corners, 1.651 V at
       ss_hot, and signs off.
   * - L5
     - The wake bench misses the sleep edge: as EN falls the clamp pin carries a spike (98 uA at the fast
       corners on the old header) with N_G under 1 mV, displacement current, and the clamp figure is measured
       only from EN to the load.
     - Print the sleep's clamp peak and N_G peak; give them in the datasheet.
     - Closed: the wake bench prints iclamp_sleep_ua and vng_sleep_mv. On the drawn header the fast turn-off
       makes the spike larger and shorter, 173 to 561 uA for about 0.1 ns (ff_hot the largest), with N_G at most
       2.1 mV (the CI run; design notes, section 9).
   * - L6
     - Most of the sleep current is the comparator and, hot, the header: 2.9 uA at tt and 30 uA at ff_hot with
       the logic apart, 26.3 uA of it the header.
     - Main segments at a longer L; the comparator off while asleep.
     - Closed. The header at L = 0.3 um leaks 0.049 uA at tt and 7.14 uA at ff_hot into the held rail (row
       sleep_header, at most 8 uA); the comparator's bias is switched off by pg_en while asleep, 0.0005 uA at tt
       and 0.021 uA at ff_hot. Reopened for the whole macro: asleep, with the flow's final netlist of the logic, it
       draws 0.397 uA at tt and 10.75 uA at ff_hot (rows sleep_tt and sleep, at most 0.5 and 10 uA; `signoff sim` on
       the tree of commit 3a19426), so sleep is missed and pending (C3).

4. Findings of the review beyond the specification
--------------------------------------------------

The plan for the work beyond the specification (sleep current, the header at a longer L, the blocks and the whole
macro drawn) was reviewed with short runs on the kit's models. The table gives each finding, its fix, the test or
run that closes it, and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 20 20

   * - Id
     - Finding
     - Fix
     - Covered by
     - State
   * - B1
     - The planted fault trickle_ballast_half stops being caught once the header has a longer L (the idle rail
       falls and the faulted ramp stays inside 1.5 to 3 us), and both header faults simulate a clean header once
       it is drawn, since they build with `make netlists`.
     - A drawn block's fault patches its layout script and schematic together and rebuilds layout and
       extraction. The halved ballast is aimed at S0a's current into a grounded rail, at most 0.8 mA.
     - signoff's fault checks of hood.toml and hood_header.toml
     - Closed (the CI run): s0a_current is 0.46 to 0.71 mA clean and 0.85 to 1.34 mA with the fault, which is
       caught; header_well_on_rail builds with `make netlists header-extract` and fails mode_short (4 failed
       checks); header_gate_off_driver is caught by LVS.
   * - B2
     - The sleep and drop goals leave the header's metal almost nothing: drop times off-current stops falling
       near L = 0.3 um.
     - L = 0.3 um and 7.86 mm of main segments; the device held to 20 mV at ss_hot, the metal to 0.15 ohm;
       every driver stage re-sized.
     - make header-l (one segment's L sweep), drop_header and sleep_header
     - Closed: the L table is in the design notes, section 9; header_drop_block 16.80 mV at ss_hot and
       sleep_header 7.14 uA at ff_hot (the CI run, extracted header); the metal, estimated by hand from the
       layout, 38 to 67 mohm at 105 C. The straps at a 2 A fault current exceed the kit's DC current figures by
       up to 21%; recorded in the design notes, and the layout kept.
   * - B3
     - The sleep figure left out the logic, whose free-running side toggles at 25 MHz while asleep.
     - Sleep current measured with the logic on the kit's cells; that side's clock stopped while asleep.
     - The sleep bench; seqtb cases of a wake from a stopped clock
     - Closed: the sleep bench measures the logic on the kit's cells, and the wake gate (a kit clock gate on
       CLK that EN and RST_N open) stops its free-running side while asleep: 0.33 uA at tt and 2.14 uA at ff_hot
       against 2.24 and 4.31 before (the CI run). seqtb's cases wake_stopped_clock (four orders of EN and the
       clock), en_glitch_asleep (160 EN pulses of 1 to 39 ns), rst_low_states and en_toggle_states pass, and the
       flow times the gate's enable (seq_route and the four slacks).
   * - B4
     - Listing `hood` in hood.toml would make every bench simulate the whole extraction and hide the drawn
       blocks' layouts.
     - hood.toml lists only the drawn leaves; the macro's layout stands in a configuration of its own.
     - signoff's notes on each run; the README's list
     - Closed: hood.toml lists exactly hood_esd, hood_header and hood_pg, the three drawn leaves, and the README
       states it; each has its own configuration (hood_esd.toml, hood_header.toml, hood_pg.toml), all signed off in
       the CI run. The drawn macro stands in signoff/hood_macro.toml alone (B5), whose one row,
       cdm_macro, simulates the whole extraction in under two minutes a corner with KLU, while the wake and mode
       benches keep simulating the three leaves' extractions.
   * - B5
     - The drawn macro can't pass LVS against `hood`, which keeps VDDG_ESD as a port joined only in the
       benches, and the flow's final netlist differs from the synthesised one.
     - An LVS top level of its own, hood_macro, with the clamp core on VDDG by name and the flow's netlist.
     - signoff run of hood_macro.toml
     - Closed (signoff run of hood_macro.toml in the CI run): layout/hood.tcl draws the macro, joining
       VDDG_ESD to VDDG in its own rail metal, and spice/hood_macro.spice, with the clamp core on VDDG by name and
       the flow's final netlist (190 kit cells), matches it; DRC 0, the LEF check passes, cdm_macro is met at the
       four corners (1.651 V at worst, ss_hot), and the planted fault macro_rail_on_vss_plate, the rail's plate drawn
       over the core's VSS plate, is caught by LVS.

5. Minor points of the review beyond the specification
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Point
     - Action
     - State
   * - M1
     - The sequencer reads pg_raw in the STEP states too (the loss filter), so pg_en must be high from RAMP
       through ON, not only in RAMP, WAIT and ON.
     - pg_en is high in every state from S0a until EN falls, FAULT included.
     - Closed: seqtb's case pg_en_states checks pg_en in every state, and its monitor checks at every clock edge
       that pg_en is high exactly when some output is on (row seq_bench, 0 failures in the CI run).
   * - M2
     - A smaller tail and a larger divider make the comparator some 1.7 times slower, so its delay needs a budget
       of 300 ns and EN to PG grows by about 0.1 us.
     - The delay on the wake-up's slope printed at every corner, at most 300 ns.
     - Closed: the model bench's par_t_pg_rise is 168 to 239 ns over the corners on the drawn block (129 ns at
       ss_hot before), and EN to PG is 3.22 to 3.78 us, against 3.66 us at worst before (the CI run; wake_pg, at
       most 5 us).
   * - M3
     - Checked and found sound by the review: the comparator's restart on wake (112 ns at ss_cold from a stale
       output), a 20 ns VDD power-up with the longer header, and Iq near 5.7 uA with the proposed divider and
       tail.
     - Measure each on the built design.
     - Closed: the restart from PG_EN is 93 to 207 ns on the drawn block (pg_on, and pg_restart_false 0 at every
       corner); mode_powerup
       passes at 1 us and 20 ns (rail 6.6 and 6.5 mV); Iq is 12.75 uA at tt with the flow's final netlist of the
       logic, its clock tree running in ON (the iq runs on the tree of commit a263eb3).


6. Points from the review at the landing of the drawn blocks
------------------------------------------------------------

The landed macro, with the clamp core, the header and the power-good block drawn, was run outside the project under
larger and negative pulses, a VDD step, two clock frequencies, mismatch at two corners, a wake-up from a rail at 0 V,
a fast crossing of the sleep current and the kit's antenna deck; every figure stayed inside its limit, and four points
followed. "The CI run" here is CI on a clean clone at commit f30fb35 (`bash .ci/run`, empty HOME, 12.6 minutes on 8
cores), where every bench of hood.toml simulates the four drawn leaves' extractions.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - Id
     - Point
     - Action
     - State
   * - L7
     - The hot corners' wake rows start from a rail that the header's off-current holds up (0.47 V at ss_hot,
       0.25 V at ff_hot); from 0 V, EN to PG is some 0.6 us longer at ss_hot.
     - The quick output discharge: QOD high discharges the rail whenever the sequencer is cleared, and the
       specification's wake rows are run again on a wake-up from the discharged rail.
     - Closed (the CI run): the qod bench wakes from a rail the leg holds at 0.0007 to 4.6 mV (ff_hot) and meets
       every wake row at every corner: EN to PG 3.38 to 3.82 us (ss_hot the longest, against 3.30 us from the
       idle rail), ramp 2.10 to 2.42 us, clamp 0.039 mA at most, 0 failures (rows qod_wake_pg, qod_wake_ramp,
       qod_wake_clamp, qod_func). The rows with QOD low keep their limits and their checks; their figures move
       only with the redrawn comparator output (L10) and the leg's capacitance on the rail (EN to PG 3.74 us at
       ss_cold, 40 ns sooner). From the discharged rail at ff_hot the detector's lag reaches 114 mV, and its window
       to the trigger PMOS's threshold is 187 mV, 13 mV short of the design's 0.2 V budget (no row; the clamp's gate
       peaks at 37.6 mV); recorded in the datasheet, section 8, and in signoff/pending's notes.
   * - L8
     - The clock's range is unstated, while EN to PG and the ramp scale with the clock's counts.
     - The datasheet states a CLK range, each end shown by a wake run at the corner that binds it.
     - Closed: 20 to 33 MHz (datasheet, section 5.2). At 20 MHz, EN to PG is 4.17 us at ss_cold and the ramp
       2.70 us at ss_hot from the discharged rail, the longest of each; at 33 MHz the ramp is 2.06 us at ff_hot, the
       shortest, with the main segments 150 ns apart and the clamp at 0.037 mA; the flow's slacks at a 30 ns period
       equal those at 40 ns (`signoff sim signoff/hood.toml wake qod --at t_clk=...` on the tree of commit f30fb35,
       and OpenSTA on the flow's layout with the period at 30 ns).
   * - L9
     - signoff runs no antenna rules, and the macro's top-metal nets and the routed block are new.
     - The kit's antenna deck in the project's rule checks on every drawn block and the macro.
     - Closed: `make rules` runs the kit's deck (layout/antenna.tcl, one thread) on hood_esd, hood_header, hood_pg,
       hood_dis and hood_macro and fails on any marker or on a run it can't read; each gave 0 markers in the CI run
       (28 s on the macro). tests/antenna.tcl holds 15 known-answer cases, among them a 199 um Metal1 line on a
       small gate (7 markers, one a level) and the same line with a diode (0).
   * - L10
     - Four figures left behind: Iq not rerun at three corners; benches/sleep.sp defines hood_core a second time;
       the comparator's 10 mV step delay 308 ns at ss_hot against its 300 ns budget; the model's worst error up
       from 0.77% to 2.00%.
     - Each rerun, fixed or recorded; one definition of hood_core.
     - Closed. Iq at ss_hot, ss_cold and ff_hot: 11.11, 10.53 and 40.7 uA (`signoff sim signoff/hood.toml iq` on
       the tree of commit a263eb3, outside CI), the last with the clamp's own leakage on the powered rail, 19.0 uA, in
       it; the row names tt alone, 12.75 uA. benches/sleep.sp and benches/sleep_qod.sp place
       spice/hood_core.spice's hood_core (benches/sleep_circuit.spice). The delay: the rppd bodies' capacitance is not
       counted twice (design notes, section 12); the comparator's output node was redrawn on a track of its own, 17.0 to
       12.0 fF, and the delay is 267.6 to 284.4 ns at ss_hot and 261.3 to 282.4 ns at ss_cold over the 40 samples (trip,
       the CI run), the trip's figures unchanged within 0.03 mV. The model: the discharge leg is in it, and both the
       model's wake-up and the transistors' start from the discharged rail; the worst error is 0.156% (ss_cold; row
       model_wake, the CI run). With QOD low the error is 1.93% at ff_hot (wake_error_low_pct), from the clamp's single
       slope factor at a zero gate, which sets the idle rail.

7. Findings of the review of the two modes
------------------------------------------

The review of the plan's two modes, quick output discharge (QOD) and the lane decap select (CSEL), found two serious
points, both of the decap select; both modes are built. "The CI run" in this section is CI on a clean clone at commit
28a1d0a (`bash .ci/run`, empty HOME), where the four drawn leaves are extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - Id
     - Finding
     - Fix
     - State
   * - Q1
     - The twin trickle's leakage breaks the sleep row at ff_hot whatever CSEL is set to: 9.72 uA, plus 0.30 uA
       for the twin at L = 0.13 um and about 0.05 uA for the new kit cells.
     - The twin's PMOS at L = 0.3 um, its ballasts shortened to keep its current; the sleep rows at ff_hot with the
       twin and the synthesised logic; s0a_current for both trickle cells.
     - Closed (the CI run): the twins' switches are drawn at L = 0.3 um, S0a's twin's ballast 9% shorter and S0b's
       6.5%; the sleep rows at ff_hot read 9.836 uA with the rail held and 9.869 uA with QOD high and the rail free,
       under the 10 uA row and the 9.9 uA goal (9.722 uA before both modes: the quick discharge's cells add
       0.028 uA, the twins 0.086 uA). S0a's twin passes 0.454 to 0.703 mA into a grounded rail (row s0a_twin_current,
       at most 0.8 mA), within 1.4% of S0a at every corner. Those sleep figures are on Yosys's netlist of the logic;
       on the flow's final netlist the rows read 10.75 and 10.78 uA at ff_hot, missed and pending (C3).
   * - Q2
     - With CSEL high no sizing of one discharge leg meets both the 2 mA peak and the 3 us fall on 2 nF.
     - A second leg driven by dis_on and CSEL together; the peak row stated per setting, 2 mA per nF.
     - Closed (the CI run): hood_dis holds a second leg, the same ballast over two series switches on DIS and on
       CSEL, passing 0.99 of the first's current (row dis_leaf_leg_match); on 2 nF with CSEL high the rail is under 10%
       of VDD 1.63 to 1.99 us after EN falls (row csel_discharge, at most 3 us) at a peak of 2.52 to 3.77 mA (row
       csel_peak, at most 4 mA), and on 1 nF with CSEL low 1.63 to 1.99 us at 1.27 to 1.90 mA (rows qod_discharge and
       qod_peak).

Minor points of that review, each run:

- CSEL high on 1 nF, a mis-set pin: the trigger holds and the ramp falls under 1.5 us at ff_hot. Run at every corner
  outside CI (datasheet, section 5.3): the ramp is 1.36 us at ff_hot, 1.41 us at tt and 1.49 us at ss_cold, under the
  row, and 1.52 us at ss_hot; the largest lag is 213 mV and the clamp's gate 145 mV (ss_cold), the clamp's current
  0.038 mA at most. The datasheet states it as misuse.
- With CSEL high, S0a and its twin pass about 1.4 mA into a grounded rail at ff_hot, over the clamp's 1 mA, so at
  2 nF the clamp row rests on the detector's lag margin alone. The 2 nF wake-ups at every corner (rows csel_*, the CI
  run) keep the clamp's current at 0.033 mA at most, the largest lag at 174 mV (ss_cold) and the clamp's gate at
  110 mV.
- CSEL on 2 nF was found sound (ramp 2.30 against 2.32 us): the CI run gives the ramp 2.07 to 2.41 us on 2 nF with
  CSEL high against 2.10 to 2.42 us on 1 nF with CSEL low, both from the discharged rail, and EN to PG 3.34 to
  3.78 us against 3.38 to 3.82 us.
- CSEL low on 2 nF, the other mis-set pin, doubles the ramp: run outside CI, the ramp is 3.54 to 4.20 us and EN to PG
  5.02 to 5.86 us, over both rows, short of the timeout (datasheet, section 5.3).
- With QOD high and the rail not held the leg leaves the rail a few millivolts up, which the held-rail sleep bench
  rejects, so benches/sleep_qod.sp runs the rail free and its rows judge the supply current with the rail within 50 mV
  of VSS (4.61 mV at ff_hot, the CI run); the overlap as the header turns off while the leg turns on draws 8.0 to 12.5
  pC from VDD in the 100 ns after EN falls (stretch row qod_charge, goal 1 nC).

8. Corrections of the documents and the benches
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 95

   * - Id
     - Correction
   * - C1
     - The iq row was simulated on the sequencer before clock-tree synthesis, 5.95 uA at tt. The bench now runs the
       flow's final netlist, as the macro places it: 12.75 uA, the wake clock's tree drawing most of the logic's
       10.13 uA.
   * - C2
     - README section 3 and datasheet section 5 bounded the clamp's current by S0a after S0b joins, which the count
       does not ensure; datasheet section 14 called the built 2 nF select unbuilt. Both now state what is built.
   * - C3
     - The sleep benches, like the iq bench, simulated Yosys's netlist of the sequencer. On the flow's final netlist
       the sleep rows miss at ff_hot, 10.75 and 10.78 uA against 10 uA; both are pending, no fix tried yet.
