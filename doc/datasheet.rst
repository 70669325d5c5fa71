.. --------------------------------------------------------------------------------------------------------------------
.. datasheet.rst : HOOD datasheet
.. --------------------------------------------------------------------------------------------------------------------

HOOD datasheet
==============

Header and overstress discharge for a 1.2 V lane rail, IHP SG13G2, sg13_lv devices only.

1. What HOOD is
---------------

HOOD is a hard macro that switches the always-on 1.2 V supply VDD onto a lane's rail VDDG through a segmented PMOS
header. A sequencer paces the header so that the rail ramps in 1.5 to 3 us and reports power-good on PG; while the lane
sleeps it switches the power-good comparator off and stops its own clock, and, with the pin QOD tied high, discharges
the rail through a ballasted leg (the quick output discharge, section 5.1). While the lane is unpowered, an
RC-inverter-NMOS clamp on the rail keeps the rail's decap under 2.8 V when a 2 A charged-device-like pulse hits it.
HOOD's distinguishing technique is its current-bounded wake-up (section 5): the ramp starts on a trickle segment whose
ballast passes less current than the clamp's 1 mA limit, so a false trigger of the clamp in the first 25 cycles of a
wake-up can divert at most what that segment supplies.

The macro holds the header (hood_header: the trickle cell hood_seg_trickle, with S0a's 2.0 kohm and S0b's 1.2 kohm
rppd ballasts, and three main segments hood_seg of 2620 um each at L = 0.3 um, 7.86 mm in all), the clamp core
(hood_esd: detector hood_rcdet, inverter hood_inv, clamp hood_clamp), the power-good block (hood_pg: divider hood_div
and comparator hood_pgcmp, whose bias the sequencer's pg_en switches) and the sequencer (rtl/hood_seq.sv), as the
block diagram below shows, and the discharge leg (hood_dis: an rppd ballast and an NMOS switch from VDDG to VSS,
driven by a kit buffer from the sequencer's dis_on). The header, the clamp core, the power-good block and the
discharge leg are drawn and extracted, and the whole macro is drawn as one cell, hood_macro, with its LEF (section 13).

::

    VDD ──┬────────────────────────┬──────────────────────────────┐
          │ S0a, S0b: PMOS + rppd   │ S1..S3: 3 x 2620/0.3 um PMOS │   (n-wells on VDD)
          │ inverter-chain drivers ◄┴── kit buffers ◄── seg_on[4:0]│
          │                                                        ▼
    CLK ─►│ hood_seq (SystemVerilog) ──► PG, TIMEOUT     VDDG ── rail metal ── VDDG_ESD ──┬────────┐
    RST_N►│   ▲ pg_raw                                    │                       rhigh   │        │
    EN ──►│   │                                           │                  N_RC ├─► inverter ─► N_G ─► 3 mm NMOS clamp
          │ hood_pgcmp: 5-T OTA, gain stage ◄── TAP ◄── hood_div (5 x 248 kohm rppd, k = 3/5)
    VREF ─┴─────────┘ ▲ pg_en (bias off while asleep)                         cap_cmim
    QOD ─► hood_seq ──► dis_on ──► kit buffer ──► hood_dis: VDDG ── 744 ohm rppd ── 40/0.13 um NMOS ── VSS
                                                             and with CSEL high a second leg; CSEL also turns on
    CSEL (static: 1 nF low, 2 nF high) ─────────────────────► the trickle's twins of S0a and S0b


2. Ports
--------

The table below lists the macro's ports.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Kind
     - Description
   * - VDD, VSS
     - supply
     - always-on supply, 1.08 to 1.32 V, 0 to 105 C
   * - VDDG
     - gated supply
     - the lane rail: the header's output and the divider's input; the lane's decap (1 nF, 0.2 ohm ESR on the
       benches) and load hang here
   * - VDDG_ESD
     - gated supply
     - the clamp core's rail pin, joined to VDDG by the macro's rail metal; a pin of the benches' level hood only,
       where the bench's probe joins it, and not of the drawn macro
   * - VREF
     - analog in
     - power-good reference, 0.9 x 0.6 x VDD (0.6 is the divider's drawn ratio), through 10 kohm; untrimmed
   * - CLK
     - in
     - 25 MHz clock; the wake rows hold from 20 to 33 MHz (section 5.2)
   * - RST_N
     - in
     - asynchronous active-low reset
   * - EN
     - in
     - asynchronous wake request: high wakes the rail, low puts it to sleep
   * - QOD
     - in, static
     - quick output discharge, tied by the SoC: high discharges the rail whenever the sequencer is cleared (EN or
       RST_N low); low leaves it floating on its decap. It acts only while the sequencer is cleared, never in ON or
       FAULT
   * - CSEL
     - in, static
     - lane decap select, tied by the SoC: low for a 1 nF lane decap, high for 2 nF, which turns on the trickle's
       twins of S0a and S0b with them and the discharge's second leg with the first (section 5.3); the sequencer does
       not read it
   * - PG
     - out
     - power-good, registered: high in ON
   * - TIMEOUT
     - out
     - fault: no power-good 250 cycles after S0a turns on (10.1 us after EN), or power-good lost for 8 cycles after
       the main segments started; every segment is then off, and TIMEOUT is held until EN falls or RST_N is low

3. Modes
--------

HOOD has four modes, set by the sequencer from EN, RST_N and the comparator's output pg_raw. The table below gives
each mode, how it is entered, and what the outputs and the header do in it.

.. list-table::
   :header-rows: 1
   :widths: 10 30 25 35

   * - Mode
     - Entered by
     - Outputs
     - Header and rail
   * - Sleep
     - RST_N low or EN low, at once and without a clock edge
     - PG low, TIMEOUT low
     - every segment off; with QOD low the rail floats on its decap and leaks down (the header's off-state leakage
       holds an unloaded rail near 0.24 V at ff_hot and 0.47 V at ss_hot); with QOD high the discharge leg takes it
       under 10% of VDD within 3 us of EN falling and then holds it within 5 mV of VSS; the clamp guards the rail;
       pg_en is low, so the comparator is off and PG_RAW low, and the sequencer's wake gate holds its clock low; the
       macro draws 0.397 uA at tt, 0.400 uA with QOD high (section 4.1)
   * - Wake
     - EN high with RST_N high: the sequencer leaves reset two clock cycles later
     - PG low; pg_en high from S0a, so the comparator restarts; dis_on falls with the run flop, a cycle before S0a
     - S0a (trickle, at most 0.8 mA) from the first gated cycle; S0b 25 cycles later; the three main segments one
       by one, 5 cycles apart, once pg_raw has held high for 4 cycles
   * - ON
     - 5 cycles after the last main segment
     - PG high
     - every segment on; 20 mA drops at most 30 mV; pg_raw low for 8 consecutive cycles enters FAULT
   * - FAULT
     - no pg_raw within 250 cycles of S0a (10.1 us after EN), or pg_raw low for 8 cycles from S1 on
     - TIMEOUT high, PG low
     - every segment off, until EN falls or RST_N is low; pg_en stays high

4. Electrical characteristics
-----------------------------

The table below gives every row of the specification, and the project's own rows (the mode changes, sleep_tt, sleep,
sleep_header, pg_restart_false, pg_trip_corners, pg_trip_sigma, the quick discharge's qod rows and sleep_qod), with its
figure at each of the four corners: tt (typical, 1.2 V, 27 C), ss_hot (slow, 1.08 V, 105 C, worst-case passives),
ss_cold (slow, 1.08 V, 0 C, worst-case passives) and ff_hot (fast, 1.32 V, 105 C, best-case passives). A dash marks a
corner the row does not name. Every figure is from the signoff run of signoff/hood.toml named in section 15 unless the
row says otherwise; cdm_core is a row of the clamp core's own configuration (signoff/hood_esd.toml), header_drop_block
and s0a_current of the header's (signoff/hood_header.toml), pg_trip_block of the power-good block's
(signoff/hood_pg.toml) and dis_leaf_current of the discharge leg's (signoff/hood_dis.toml), from the same CI run. In the
run of signoff/hood.toml every bench simulates the clamp core, the header, the power-good block and the discharge leg as
their extracted layouts (capacitance only; the core's and the header's fingers merged, the others' single fingers as
Magic gives them), and the kit's cells as their SPICE netlists. The column Source says which of these a figure depends
on: "extracted blocks" means all four, and a bench that holds one block alone names it. The run's own table labels these
rows "met on the schematic", in the tool's wording; the cells it simulated are the extractions.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 12 10 16

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Source
   * - cdm_peak: decap peak, 2 A CDM-like pulse
     - at most 2.8 V
     - 1.402
     - 1.651
     - 1.528
     - 1.354
     - extracted blocks
   * - tlp_peak: rail peak, 1.33 A for 100 ns
     - at most 3.0 V
     - 1.196
     - 1.353
     - 1.278
     - 1.187
     - extracted blocks
   * - cdm_core: the core alone on the decap (hood_esd.toml)
     - at most 2.8 V
     - 1.402
     - 1.651
     - 1.528
     - 1.354
     - extracted core alone
   * - wake_clamp: current into the clamp core in a wake-up, mA
     - at most 1 mA
     - 0.0153
     - 0.0088
     - 0.0116
     - 0.0385
     - extracted blocks
   * - wake_pg: EN to PG, us
     - at most 5 us
     - 3.50
     - 3.30
     - 3.74
     - 3.22
     - extracted blocks
   * - wake_ramp: rail 10 to 90%, us
     - 1.5 to 3.0 us
     - 2.24
     - 2.26
     - 2.38
     - 2.25
     - extracted blocks
   * - func_tt: failed checks of wake, load and sleep
     - 0
     - 0
     - -
     - -
     - -
     - extracted blocks
   * - func: the same at every corner
     - 0
     - 0
     - 0
     - 0
     - 0
     - the same
   * - pg_trip: trip less 0.9 VDD, 40 mismatch samples
     - -27 to 27 mV
     - -
     - -
     - -3.51 to 8.25 mV
     - -
     - extracted power-good block alone
   * - pg_trip_corners (stretch): the same at the other corners
     - -27 to 27 mV
     - -2.79 to 8.93 mV
     - -3.81 to 8.00 mV
     - -
     - -1.91 to 9.82 mV
     - the same
   * - pg_trip_sigma (stretch): standard deviation of the 40 samples
     - at most 4.5 mV
     - 2.12 mV
     - 2.14 mV
     - 2.12 mV
     - 2.13 mV
     - the same
   * - pg_trip_block: pg_trip on the block alone (hood_pg.toml)
     - -27 to 27 mV
     - -
     - -
     - -3.51 to 8.25 mV
     - -
     - extracted power-good block alone
   * - pg_restart_false: PG_RAW over a tenth of the supply while PG_EN is low, or with the rail at 0.85 VDD
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted power-good block alone
   * - header_drop: 20 mA, every segment on
     - at most 30 mV
     - -
     - 16.80 mV
     - -
     - -
     - extracted blocks
   * - header_drop_block: the same on the header alone (hood_header.toml)
     - at most 30 mV
     - -
     - 16.80 mV
     - -
     - -
     - extracted header alone
   * - s0a_current: S0a alone into a grounded rail (hood_header.toml), mA
     - at most 0.8 mA
     - 0.579
     - 0.461
     - 0.471
     - 0.710
     - extracted header alone
   * - s0a_twin_current: S0a's twin alone into a grounded rail, CSEL high (hood_header.toml), mA
     - at most 0.8 mA
     - 0.585
     - 0.454
     - 0.475
     - 0.703
     - extracted header alone
   * - iq: enabled, unloaded, logic on kit cells
     - at most 20 uA
     - 12.75 uA
     - -
     - -
     - -
     - extracted blocks, the flow's final netlist of the logic; the iq runs of section 15
   * - sleep_tt: the whole macro asleep, QOD low, rail held at 0 V, uA
     - at most 0.5 uA
     - 0.397
     - -
     - -
     - -
     - extracted blocks, the flow's final netlist of the logic; the sleep runs of section 15
   * - sleep: the same at every corner, uA
     - at most 10 uA
     - 0.397
     - 1.059
     - 0.275
     - 10.751, missed (pending)
     - the same
   * - sleep_qod_tt: the whole macro asleep, QOD high, rail free, uA
     - at most 0.5 uA
     - 0.400
     - -
     - -
     - -
     - the same
   * - sleep_qod: the same at every corner, uA
     - at most 10 uA
     - 0.400
     - 1.058
     - 0.276
     - 10.782, missed (pending)
     - the same
   * - sleep_header: the header's share of the sleep current, uA
     - at most 8 uA
     - 0.049
     - 0.710
     - 0.0021
     - 7.18
     - extracted blocks
   * - clamp_leak (stretch): clamp leakage
     - at most 50 uA
     - -
     - -
     - -
     - 19.0 uA
     - extracted core alone
   * - model_wake: model against transistors, QOD high, %
     - at most 10%
     - 0.131
     - 0.160
     - 0.168
     - 0.029
     - model against extracted blocks
   * - seq_bench: failed checks of the sequencer's bench
     - 0
     - 0
     - -
     - -
     - -
     - RTL and model
   * - seq_reset: unknown outputs after reset
     - 0
     - 0
     - -
     - -
     - -
     - synthesised netlist
   * - seq_route: routing violations
     - 0
     - 0
     - -
     - -
     - -
     - routed layout
   * - seq_setup_slow, seq_hold_slow: slack at the flow's slow corner
     - at least 0 ns
     - 9.280, 0.340 ns
     - -
     - -
     - -
     - routed layout, extracted
   * - seq_setup_fast, seq_hold_fast: slack at the flow's fast corner
     - at least 0 ns
     - 9.718, 0.099 ns
     - -
     - -
     - -
     - routed layout, extracted
   * - mode_short, mode_load_ramp, mode_overload, mode_short_on, mode_rewake, mode_powerup: failed checks
     - 0
     - 0 each
     - -
     - -
     - -
     - extracted blocks (section 9)
   * - mode_rewake_qod, mode_powerup_qod, mode_qod_glitch, mode_qod_toggle: failed checks, QOD high
     - 0
     - 0 each
     - -
     - -
     - -
     - extracted blocks (section 9)
   * - qod_discharge: EN falling to the rail under 10% of VDD, QOD high, us
     - at most 3 us
     - 1.78
     - 1.99
     - 1.95
     - 1.63
     - extracted blocks (section 5.1)
   * - qod_peak: the discharge leg's peak current, QOD high, mA
     - at most 2 mA
     - 1.58
     - 1.27
     - 1.30
     - 1.90
     - the same
   * - qod_charge (stretch): supply charge in the 100 ns after EN falls, QOD high, pC
     - at most 1000 pC (goal)
     - 9.9
     - 8.5
     - 8.1
     - 12.6
     - the same
   * - qod_wake_clamp: wake_clamp from the discharged rail, QOD high, mA
     - at most 1 mA
     - 0.0147
     - 0.0087
     - 0.0116
     - 0.0387
     - the same
   * - qod_wake_pg: wake_pg from the discharged rail, QOD high, us
     - at most 5 us
     - 3.54
     - 3.82
     - 3.74
     - 3.38
     - the same
   * - qod_wake_ramp: wake_ramp from the discharged rail, QOD high, us
     - 1.5 to 3.0 us
     - 2.21
     - 2.42
     - 2.38
     - 2.10
     - the same
   * - qod_func: failed checks of wake, load, sleep and discharge, QOD high
     - 0
     - 0
     - 0
     - 0
     - 0
     - the same
   * - dis_leaf_current: the discharge's first leg alone, rail at 1.32 V, gate at the supply (hood_dis.toml), mA
     - at most 2 mA
     - 1.739
     - 1.552
     - 1.586
     - 1.895
     - extracted leaf alone
   * - dis_leaf_current_both: both legs, CSEL high (hood_dis.toml), mA
     - at most 4 mA
     - 3.463
     - 3.088
     - 3.157
     - 3.771
     - extracted leaf alone
   * - dis_leaf_leg_match: the second leg's current over the first's (hood_dis.toml)
     - 0.95 to 1.05
     - 0.992
     - 0.989
     - 0.991
     - 0.990
     - extracted leaf alone
   * - csel_wake_clamp, csel_wake_pg, csel_wake_ramp, csel_func, csel_discharge, csel_peak, cdm_peak_2n: the 2 nF lane
       with CSEL high
     - as the 1 nF rows; csel_peak at most 4 mA
     - section 5.3
     - section 5.3
     - section 5.3
     - section 5.3
     - extracted blocks
   * - mode_csel_toggle: CSEL toggled twice in ON, failed checks
     - 0
     - 0
     - -
     - -
     - -
     - extracted blocks (section 9)

The flow's slacks are at its own slow corner (slow Liberty, 1.08 V, 125 C, maximum RC) and fast corner (fast Liberty,
1.32 V, -40 C, minimum RC), each with a 5% derate, and are listed under tt because the flow runs once. The design gives
the header 20 mV of the row's 30 mV: its devices take 16.8 mV at ss_hot (extracted), which leaves its metal from the VDD
pin to the VDDG pin some 3 mV, and the hand estimate of that metal on the drawn macro gives 2.1 to 3.2 mV (sections 13.1
and 14). pg_trip_sigma names the four corners, and this run judged it at each, on the
same samples as pg_trip and pg_trip_corners (section 7). pg_trip_block runs the same trip bench on the block's
extraction in its own configuration, and its 40 samples agree with pg_trip's within 1 uV. Beside the rows, the benches
print these figures at each corner, from the same run of signoff/hood.toml: the table below gives them.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - wake lag_max_mv: rail less N_RC
     - 152.3
     - 83.6
     - 171.9
     - 95.4
   * - wake vng_peak_mv: clamp gate
     - 58.2
     - 0.36
     - 108.0
     - 1.63
   * - wake vstep_s1_mv: rail step at S1
     - 72.7
     - 66.3
     - 66.9
     - 82.4
   * - wake drop_load_mv: 20 mA in ON
     - 12.0
     - 16.8
     - 14.0
     - 11.4
   * - wake v_rail_en: idle rail when EN rises, QOD low, mV (the model bench's wake_low)
     - 31.1
     - 470.2
     - 2.75
     - 243.9
   * - wake iclamp_sleep_ua: clamp core's pin, peak as EN falls
     - 396
     - 173
     - 208
     - 560
   * - wake vng_sleep_mv: clamp gate, peak as EN falls
     - 1.23
     - 0.99
     - 0.75
     - 2.11
   * - pg_on t_pg_on_ns: PG_EN rising to PG_RAW high, rail at 0.95 VDD
     - 135.2
     - 164.5
     - 203.3
     - 90.7
   * - pg_on i_off_na: comparator asleep, nA
     - 0.44
     - 1.59
     - 0.037
     - 21.1
   * - cdm vdd_peak_v: floating VDD
     - 1.169
     - 1.439
     - 1.232
     - 1.230
   * - tlp vrail_110ns_v
     - 1.196
     - 1.353
     - 1.278
     - 1.187
   * - tlp hold_ns: N_G above the 1.33 A level
     - 112.0
     - 111.7
     - 111.8
     - 111.9

At ss_hot and ff_hot the header's off-state leakage holds the idle rail above 10% of the supply when EN rises
(v_rail_en), so the ramp there is timed from EN. At ss_hot the idle rail stands at 0.47 V, since the power-good
block's 1.22 Mohm divider loads it little, and the wake-up starts from there. With QOD high the discharge leg holds the
sleeping rail within 4.6 mV of VSS at every corner, and the qod rows time the same wake-up from there (section 5.1).

4.1. Quiescent and sleep current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The iq bench (benches/iq/run.tcl) wakes the macro and measures it enabled and unloaded in ON, in two halves run side
by side and added: the analog core woken by the sequencer in d_cosim (iq_core_ua), and the sequencer as the macro
places it, the flow's final netlist on the kit's cells with its clock tree and hold buffers, woken alone and loaded by
the core's input buffers (iq_logic_ua). The sleep bench
(benches/sleep.sp) holds the whole macro asleep, EN low and RST_N high with the clock running, QOD low, its logic
synthesised on the kit's cells on a supply of its own, and the rail held at 0 V by a source that takes the header's
off-state current; the sleep_qod bench (benches/sleep_qod.sp) is the same with QOD high and nothing holding the rail
but the discharge leg. Both place spice/hood_core.spice's hood_core, and use the extracted header, core, power-good
block and discharge leg. The table below gives their figures in uA: the sleep figures from the CI run of section 15,
and the iq bench's at the four corners from its own runs on the tree of commit a263eb3 (section 15).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure, uA
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - iq_ua: enabled, unloaded, in ON (row iq at tt)
     - 12.749
     - 11.114
     - 10.532
     - 40.739
   * - iq_core_ua: analog core
     - 2.624
     - 2.312
     - 1.771
     - 25.725
   * - iq_logic_ua: sequencer, the flow's final netlist on kit cells
     - 10.125
     - 8.802
     - 8.761
     - 15.014
   * - sleep_ua: whole macro asleep, QOD low, rail held (rows sleep_tt and sleep)
     - 0.397
     - 1.059
     - 0.275
     - 10.751
   * - sleep_logic_ua: sequencer, the flow's final netlist on kit cells
     - 0.337
     - 0.328
     - 0.272
     - 3.070
   * - sleep_core_ua: analog core, header and power-good block included
     - 0.060
     - 0.731
     - 0.0034
     - 7.681
   * - sleep_header_ua: header into the rail (row sleep_header)
     - 0.049
     - 0.710
     - 0.0021
     - 7.180
   * - sleep_ua with QOD high, the rail free (rows sleep_qod_tt and sleep_qod)
     - 0.400
     - 1.058
     - 0.276
     - 10.782
   * - the free rail asleep, QOD high (sleep_qod vrail_mv), mV
     - 0.037
     - 0.60
     - 0.0018
     - 4.61
   * - power-good block asleep (pg_on i_off_na), nA
     - 0.44
     - 1.59
     - 0.037
     - 21.1

The iq row names tt alone, where the macro draws 12.75 uA against 20 uA: the core 2.62 uA and the logic 10.13 uA. The
wake gate's clock runs in ON, and in the flow's final netlist it drives, on every edge, eight sg13g2_buf_4 of the clock
tree (two of them delay buffers) and the clock pins of the synchronisers and of the state's clock gate (section 12);
that clock network draws most of the logic's current. The bench takes the logic's cells without the routed block's
wiring capacitance. At the other corners the iq bench's own runs (section 15) read 11.11 uA at ss_hot, 10.53 uA at
ss_cold and 40.7 uA at ff_hot, where the clamp's own leakage on the powered rail is 19.0 uA (clamp_leak) and most of
the core's 25.7 uA; the 20 uA of the row is not applied there. In ON the leg is off
and its buffer's output low, so the quick discharge adds only the buffer's and the gate's leakage.

Both sleep goals are rows. At tt both are met, with QOD low and with QOD high: 0.397 and 0.400 uA against 0.5 uA
(sleep_tt, sleep_qod_tt). At ff_hot both are missed: 10.751 and 10.782 uA against 10 uA (sleep, sleep_qod), and both
stand on signoff/pending. The logic as the macro places it, the flow's final netlist of 191 cells with its clock tree
(13 sg13g2_buf_4) and hold repair (21 sg13g2_buf_1 and 2 delay cells), leaks 3.07 uA there, against 2.16 uA for
Yosys's 138 cells, which the sleep benches simulated before and which met both rows at 9.836 and 9.869 uA; no fix has
been tried yet. The quick discharge's kit buffer and gate add 0.028 uA at ff_hot and the trickle's twins, off,
0.086 uA. At ff_hot the header's 7.18 uA is most of it; the header meets its own row,
at most 8 uA, at every corner. While the lane sleeps pg_en is low, so the power-good block draws 0.44 nA at tt and 21 nA
at ff_hot (pg_on's figure; the sleep benches read it inside the core, one definition of hood_core), and the divider
hangs from the rail alone; the wake gate holds the logic's clock low, and the logic draws 0.337 uA at tt, most of it
the wake gate's own clock input (0.31 of 0.33 uA on Yosys's netlist; design notes, section 4).

5. The current-bounded wake-up
-------------------------------

A normal wake-up looks like an ESD edge to the clamp's detector, and the detector is least able to hold the clamp off
while the rail is low, where the ramp is steepest and the trigger inverter is subthreshold. The ramp therefore starts on
S0a alone, whose rppd ballast passes at most 0.8 mA into a grounded rail at every corner (row s0a_current on the
extracted header: 0.46 to 0.71 mA); should the clamp turn on, the rail falls, the detector's lag reverses and the
inverter pulls the clamp's gate back, so for the first 25 cycles the clamp can divert at most what S0a supplies. S0b
joins 25 cycles (1 us) later by count alone, whatever the rail, which in a normal wake-up is then past about 0.5 V;
from then on a held rail meets both trickle segments (1.68 mA into a short at tt, mode_short). In every wake-up the
detector keeps the clamp's gate low and its current far under 1 mA (rows wake_clamp and csel_wake_clamp). The main
segments wait until pg_raw, from the comparator that pg_en switches on with S0a, has held for 4 cycles, so a shorted or
loaded rail never meets the 7.86 mm of main header. Each
main segment turns on through a weak 2/2 um pull-down of its gate, a 72 ns edge at tt (the model bench's fit), so the
rail steps by 64 to 82 mV at S1 over the four corners (vstep_s1_mv). A 90 um last stage turns a segment off within about
a nanosecond, 0.30 ns to the start of the edge and 0.34 ns for it at tt (the same fit), so that a fault takes the header
off the rail at once.

The curves below are the wake bench at tt (wake.png, drawn by `make plots` on the tree of commit 4bf5a65, with the
header, the clamp core, the power-good block and the discharge leg extracted): the rail, EN and PG above, and the
current into the clamp core's pin VDDG_ESD below. The row wake_clamp takes the peak of that current from EN to the load.
During the ramp it is the detector's charging current and the displacement current of the core's capacitance, a few uA,
with steps as S0b and the main segments switch; its peak, 15.0 uA at tt, comes some 20 ns after S1 turns on (the CI
run). At sleep (7.5 us) the header's fast turn-off lifts its gates in a fraction of a nanosecond, and their overlap
capacitance kicks the rail 7 to 12 mV over the supply, where it then floats on the decap and leaks down (the wake runs'
waves). The clamp core's pin carries that edge as displacement current, for about 0.1 ns: 173 to 561 uA over the
corners, 396 uA at tt and the most at ff_hot (iclamp_sleep_ua), while the clamp's gate peaks at only 0.75 to 2.1 mV
(vng_sleep_mv), so the clamp stays off. No row measures the sleep edge, since wake_clamp ends at the load; it is given
here as a figure. A slower turn-off would cut it, at the cost of the fault's response.

.. image:: wake.png
   :alt: Sequenced wake-up at tt: rail, EN and PG, and the current into the clamp core

The same wake-up was run once on the whole drawn macro, outside CI (`signoff sim sweeps/macro_wake.toml wake_macro
--corner tt`, at commit 88db9f5's tree, before the quick discharge, 62 minutes on one core): the macro's extraction
with every block unmerged and the sequencer as the flow's routed kit cells, where the rows simulated the three blocks'
extractions and the sequencer in d_cosim. The table below sets its figures beside those of CI at that commit, at tt,
and the model's then; it was not rerun on the macro with the discharge leg. The whole macro has
no pin at the clamp core, so its probe reads the current into the VDDG pin, and the clamp's own current is not
measured there; the clamp's gate, 66.9 mV at its peak, keeps it subthreshold.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - Whole extracted macro
     - Rows' benches (CI at 88db9f5)
     - Model
   * - t_wake_us, EN to pg_raw's first rise
     - 2.716
     - 2.713
     - 2.708
   * - t_pg_us, EN to PG
     - 3.498
     - 3.499
     - -
   * - t_ramp_us, rail 10% to 90%
     - 2.243
     - 2.240
     - -
   * - lag_max_mv, rail less N_RC
     - 153.0
     - 152.2
     - -
   * - vng_peak_mv, clamp gate
     - 66.9
     - 58.1
     - -
   * - vstep_s1_mv, rail step at S1
     - 72.9
     - 72.6
     - -
   * - drop_load_mv, 20 mA in ON
     - 12.06
     - 12.05
     - -
   * - failures
     - 0
     - 0
     - -

The model's wake-up time is 0.31% short of the whole macro's, against 0.18% of the rows' transistors. The clamp's gate
rises 9 mV more, from the routes that the whole extraction adds to the detector's and the inverter's nodes; the
timing moves by 3.4 ns at most.

5.1. Quick output discharge
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With QOD tied high, the rail is discharged whenever the sequencer is cleared, EN or RST_N low: the sequencer's dis_on
(QOD and not its run flop) turns on the discharge leg hood_dis through a kit buffer on VDD, and the leg's rppd ballast,
744 ohm at tt, takes the rail and its decap down with a time constant of 0.70 to 0.85 us. The ballast bounds the
current, at most 2 mA at 1.32 V at every corner, so no break-before-make is drawn: in the nanosecond in which the
header's gates rise while the leg turns on, the supply feeds at most that current into the leg. On waking, dis_on
falls with the run flop, a cycle before S0a; it can't rise in ON or in FAULT, where the run flop is high, so toggling
QOD there does nothing. With QOD low the rail floats, as the specification's rows have it, and every row of section 4
holds with QOD low.

The qod bench (benches/qod.sp) runs the wake bench's own stimulus, load and checks with QOD high: the wake-up starts
from the rail that the leg holds down, EN falls at 7.5 us with the rail at VDD, and the run goes on 3.5 us for the
discharge. The discharge leg's current is read as the decap's less the clamp core's. The table gives its figures from
the CI run of section 15; every row is met but sleep_qod, missed at ff_hot on the flow's final netlist (section 4.1).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure, QOD high
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - rail when EN rises (the leg's hold), mV
     - 0.035
     - 0.60
     - 0.0007
     - 4.59
   * - EN to PG (row qod_wake_pg, at most 5 us), us
     - 3.54
     - 3.82
     - 3.74
     - 3.38
   * - ramp, 10 to 90% (row qod_wake_ramp, 1.5 to 3 us), us
     - 2.21
     - 2.42
     - 2.38
     - 2.10
   * - clamp core's current in the wake-up (row qod_wake_clamp, at most 1 mA), mA
     - 0.0147
     - 0.0087
     - 0.0116
     - 0.0387
   * - lag_max_mv, rail less N_RC
     - 155.7
     - 142.4
     - 172.2
     - 114.4
   * - vng_peak_mv, clamp gate
     - 74.5
     - 45.4
     - 109.4
     - 37.6
   * - EN falling to the rail under 10% of VDD (row qod_discharge, at most 3 us), us
     - 1.78
     - 1.99
     - 1.95
     - 1.63
   * - the leg's peak current (row qod_peak, at most 2 mA), mA
     - 1.58
     - 1.27
     - 1.30
     - 1.90
   * - supply charge in the 100 ns after EN falls (stretch row qod_charge, goal 1 nC), pC
     - 9.9
     - 8.5
     - 8.1
     - 12.6
   * - rail 3.5 us after EN falls, mV
     - 12.8
     - 19.2
     - 17.2
     - 12.4
   * - sleep current, rail free (rows sleep_qod_tt, sleep_qod; the sleep runs of section 15), uA
     - 0.400
     - 1.058
     - 0.276
     - 10.782, missed
   * - the free rail asleep (sleep_qod vrail_mv), mV
     - 0.037
     - 0.60
     - 0.0018
     - 4.61

From the discharged rail the hot corners start lower than from the idle rail, so their wake-up is longer: EN to PG
is 3.82 us at ss_hot, against 3.30 us from the idle rail at 0.47 V, and the clamp's gate rises higher at ff_hot (37.6
mV against 1.6 mV), since the ramp there now crosses the low-rail region where the trigger inverter is
subthreshold; both keep their rows' margins. The supply charge as EN falls is the header's gates and the logic, 8 to
13 pC, a hundredth of the goal. The leg's ballast keeps the leg's current within its 2 mA at ff_hot, 1.90 mA, where the
rail is highest and the ballast lowest; at the slow corners the leg is slowest, the rail under 10% 1.99 us after EN at
ss_hot, inside the 3 us row and the 2 us goal.

Asleep with QOD high the header's off-state current flows into the leg, which leaves the rail at 4.6 mV at ff_hot, and
the whole macro draws 10.78 uA there, against 10.75 uA with the rail held at 0 V: 0.03 uA more, with the leg's buffer and
the sequencer's gate in their other states. The mode changes with QOD high run at tt (section 9). On the leg alone
(signoff/hood_dis.toml, row dis_leaf_current, rail at 1.32 V) its current is 1.55 to 1.90 mA over the corners. The
curves below are the qod bench at tt and ss_hot (qod.png, from `make plots`'s runs on the tree of commit 4bf5a65): the
rail from EN's fall, and the leg's current.

.. image:: qod.png
   :alt: Quick discharge at tt and ss_hot: the rail after EN falls, and the leg's current

5.2. Clock range
~~~~~~~~~~~~~~~~

EN to PG and the ramp count clock cycles: S0b comes 25 cycles after S0a, the main segments 5 cycles apart once pg_raw
has held for 4. The wake rows hold for CLK from 20 to 33 MHz, each end shown by the wake and qod benches at the
corners that bind it (`signoff sim signoff/hood.toml wake qod --at t_clk=...` on the tree of commit f30fb35, outside
CI); the rows' figures at 25 MHz are those of section 4.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - 20 MHz, ss_hot
     - 20 MHz, ss_cold
     - 33 MHz, ff_hot
   * - EN to PG, QOD low / high, us (at most 5 us)
     - 3.67 / 4.17
     - 4.12 / 4.12
     - 2.82 / 2.97
   * - ramp, QOD low / high, us (1.5 to 3 us)
     - 2.44 / 2.58
     - 2.54 / 2.54
     - 2.06 / 1.95
   * - clamp core's current in the wake-up, QOD low / high, mA (at most 1 mA)
     - 0.0090 / 0.0085
     - 0.0115 / 0.0115
     - 0.0379 / 0.0377
   * - vstep_s1_mv, rail step at S1, QOD low
     - 63.2
     - 63.0
     - 88.1
   * - failed checks, QOD low / high
     - 0 / 0
     - 0 / 0
     - 0 / 0

The slow end binds EN to PG and the ramp: at 20 MHz EN to PG is at most 4.17 us (ss_hot, QOD high), with 0.8 us left of
the row, and the ramp at most 2.58 us (ss_hot, QOD high). The fast end binds the ramp's lower bound and the steps: at 33
MHz the ramp is 1.95 us at ff_hot, the shortest, and the main segments close 150 ns apart, the rail's step at S1 is 88
mV against 82 mV at 25 MHz, and the clamp's current is as at 25 MHz. The sequencer's timing does not bind: the flow's
worst slacks are set by the fixed 10 ns bounds of its asynchronous inputs and outputs, and an OpenSTA run on the routed
layout with the period at 30 ns gives the same slacks as at 40 ns (9.280 and 0.340 ns slow, 9.718 and 0.099 ns fast).

5.3. Lane decap select
~~~~~~~~~~~~~~~~~~~~~~

HOOD's ramp, EN to PG and clamp margin are set by the trickle's current against the lane's decap, 1 nF. A lane with
2 nF ties CSEL high: the trickle cell's twins of S0a and S0b then turn on with their bases, each through its own
driver, whose first stage is a NAND2 of the base's enable and CSEL, an L = 0.3 um switch and its own ballast (S0a's
twin 3 x 20.45 um, 9% shorter than S0a's, with a 20 um switch; S0b's twin 4 x 15.9 um with a 30 um switch), so that
each twin passes its base's current within 1.4% and the rail rises at the 1 nF rate. The twins are off while the lane
sleeps whatever CSEL is, and their L = 0.3 um keeps their leakage into the rail to 0.044 uA at ff_hot. The discharge
gains its second leg, the same ballast over two 56 um switches in series, on DIS and on CSEL, so that each nF has its
own 2 mA leg. S0a's twin alone passes 0.454 to 0.703 mA into a grounded rail (row s0a_twin_current of the header's
configuration, at most 0.8 mA, as S0a's), and the leg alone 0.99 times the first (row dis_leaf_leg_match of the leg's
configuration). CSEL reaches no logic: the sequencer's counts and the timeout are the same for both settings.

The qod bench runs at every corner with the lane decap at 2 nF and CSEL high (rows csel_*, hood.toml's `at`
c_lane = 2 nF, csel = 1), the cdm bench with the decap at 2 nF (row cdm_peak_2n), and the mode bench toggles CSEL in
ON (mode_csel_toggle). The table sets the two settings side by side, from the CI run of section 15; every row is met.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure, 1 nF with CSEL low / 2 nF with CSEL high
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - EN to PG from the discharged rail (qod_wake_pg / csel_wake_pg, at most 5 us), us
     - 3.54 / 3.50
     - 3.82 / 3.78
     - 3.74 / 3.74
     - 3.38 / 3.34
   * - ramp, 10 to 90% (qod_wake_ramp / csel_wake_ramp, 1.5 to 3 us), us
     - 2.21 / 2.18
     - 2.42 / 2.41
     - 2.38 / 2.35
     - 2.10 / 2.07
   * - clamp core's current in the wake-up (at most 1 mA), mA
     - 0.0147 / 0.0118
     - 0.0087 / 0.0071
     - 0.0116 / 0.0081
     - 0.0387 / 0.0325
   * - largest detector lag, mV
     - 156 / 157
     - 142 / 143
     - 172 / 174
     - 114 / 115
   * - clamp gate's peak, mV
     - 74.5 / 75.0
     - 45.4 / 45.5
     - 109.4 / 109.9
     - 37.6 / 38.6
   * - EN falling to the rail under 10% of VDD (qod_discharge / csel_discharge, at most 3 us), us
     - 1.78 / 1.77
     - 1.99 / 1.99
     - 1.95 / 1.94
     - 1.63 / 1.63
   * - the discharge's peak current (qod_peak, at most 2 mA / csel_peak, at most 4 mA), mA
     - 1.58 / 3.14
     - 1.27 / 2.52
     - 1.30 / 2.58
     - 1.90 / 3.77
   * - CDM-like pulse, decap peak (cdm_peak / cdm_peak_2n, at most 2.8 V), V
     - 1.402 / 1.390
     - 1.651 / 1.617
     - 1.528 / 1.509
     - 1.354 / 1.342

On 2 nF with CSEL high every figure stands within a few percent of the 1 nF lane's: the twins double the trickle's
current into twice the charge, so the rail's slope, the detector's lag and the clamp's gate are the same, and the
second leg halves the discharge's time constant on twice the decap. The larger decap takes more of the stress
pulse's first nanoseconds, and the decap's peak is lower. With CSEL high the twin and S0a pass about 1.4 mA into a
grounded rail at ff_hot, over the clamp's 1 mA, so at 2 nF the clamp row rests on the detector's lag margin alone, not
on the trickle's bound; the clamp's current stays at 0.033 mA at most in these wake-ups.

Mis-set pins are misuse, run once outside CI on the working tree of this change (`signoff sim signoff/hood.toml qod
--at csel=1` and `--at c_lane=2e-9`, every corner), and not rows:

- CSEL high on a 1 nF lane doubles the slope that the detector sees: the ramp falls to 1.36 us at ff_hot, 1.41 us at
  tt and 1.49 us at ss_cold, under the specification's 1.5 us (1.52 us at ss_hot); the largest lag rises to 213 mV
  (ss_cold), the clamp's gate to 145 mV (ss_cold) and its current to 0.038 mA (ff_hot), still far from the 1 mA row;
  EN to PG is 2.50 to 2.74 us, and the two legs discharge the 1 nF in 0.82 to 1.00 us at up to 3.76 mA, over the
  2 mA a 1 nF lane's row allows.
- CSEL low on a 2 nF lane halves the slope: the ramp takes 3.54 to 4.20 us, over the 3 us row, and EN to PG 5.02 to
  5.86 us, over the 5 us row at every corner, though short of the 250-cycle timeout (10.1 us), which is not reached;
  one leg takes the 2 nF rail under 10% of VDD in about 3.5 us at tt and 3.9 us at ss_hot, past the 3 us row.

.. image:: wake2n.png
   :alt: Wake-up and discharge with QOD high on 1 nF with CSEL low and on 2 nF with CSEL high, at tt and ss_hot

6. The clamp under stress
-------------------------

In both stress benches the lane is unpowered, the sequencer is in reset and VDD floats on 10 pF, so the pulse finds no
path through an ideal supply. The CDM-like pulse is 100 V through 50 ohm (2 A), 200 ps rise, 5 ns; the TLP-like pulse is
1.33 A with a 10 ns rise for 100 ns. The curves below (cdm.png, tlp.png) are these benches at tt and at ss_hot, the
worst corner, drawn by `make plots` on the same tree, the clamp core and the header extracted. The detector holds N_G up
with the rail for the whole pulse, and the clamp carries 1.97 A (CDM) and 1.31 A (TLP) with its gate near its drain, at
1.4 to 1.65 V.

.. image:: cdm.png
   :alt: Decap voltage and clamp current under the 2 A CDM-like pulse, tt and ss_hot

.. image:: tlp.png
   :alt: Rail voltage and clamp current under the 1.33 A TLP-like pulse, tt and ss_hot

The clamp core alone on the bench decap, with no other block of the macro, is row cdm_core of the core's own
configuration, signoff/hood_esd.toml, which its signoff run judges at the four corners: the row's reason records
that the core is unpowered under the pulse, so the bench has no supply node and a corner sets process, passives and
temperature. The core alone gives the same peaks as the macro, within 0.2 mV: 1.402 V at tt, 1.651 V at ss_hot,
1.528 V at ss_cold and 1.354 V at ff_hot.

The whole drawn macro is held to the same pulse by cdm_macro, the locked row of its own configuration,
signoff/hood_macro.toml: the extraction of the whole layout (the sequencer's routed cells, the header, the clamp core
and the power-good block, about 3,400 transistors, unmerged) on the bench decap, VDD floating on 10 pF and the
sequencer held in reset. The probe sits at the macro's VDDG pin, so the current it reads is all that enters the macro.
The table below gives its figures at each corner, from the CI run of section 15.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - vdecap_peak_v, decap peak (row cdm_macro, at most 2.8 V)
     - 1.402
     - 1.651
     - 1.528
     - 1.354
   * - vdd_peak_v, floating VDD
     - 1.162
     - 1.433
     - 1.224
     - 1.224
   * - imacro_peak_a, current into the VDDG pin
     - 1.972
     - 1.966
     - 1.969
     - 1.973
   * - vng_peak_v, clamp gate
     - 1.402
     - 1.651
     - 1.528
     - 1.353

The drawn macro's peaks equal the core's to the millivolt: the pulse meets the clamp core first, and the current into
the macro's pin, 1.9718 A at tt, is the clamp's current in the cdm bench (1.9717 A) within 0.1 mA.

7. Power-good comparator
------------------------

The power-good block hood_pg holds the divider and the comparator as one drawn cell (layout/hood_pg.tcl, section 13; its
netlist level spice/hood_pg.spice); hood_core drives its PG_EN from the sequencer's pg_en through a kit buffer
(sg13g2_buf_1). The divider (hood_div) is five equal rppd units of about 248 kohm, 1.22 Mohm, with TAP three units up
(k = 3/5); it hangs from the rail alone, so it draws nothing while the lane sleeps. The comparator (hood_pgcmp) is a 5-T
OTA, an NMOS input pair under a PMOS mirror, whose tail, 0.77 uA at tt, is mirrored from a 2.78 Mohm rppd bias resistor;
a second gain stage, a 1.5/1 um PMOS against a sink mirrored from the bias, and two inverters drive PG_RAW (design
notes, section 2, and the notes beside each device in xschem/hood_pgcmp.sch). PG_EN low opens the bias switch MS, three
quarters of the way down the bias resistor, and holds the bias node low, so the tail and the sink are off, the OTA's
output high and the second stage's output low: PG_RAW is driven low whatever TAP is. The switch sits there so that the
upper part of the resistor, held at VDD while asleep, lifts the bias node near its operating point at once on enable; at
the foot of the resistor it made PG_RAW pulse high on enable with the rail under the trip (design notes, section 2). A
switch whose gate took PG_EN in place of its inverse would leave the bias resistor conducting while the lane sleeps;
that slip is the planted fault pg_switch_gate_inverted, which sleep_tt catches (section 15).

The input pair and the mirror are drawn in common centroid, D A B B A D, each device two fingers mirrored about the
centre, between dummies of a finger's size; the divider's five units lie in one row, in one orientation, between two
dummy units, and TAP leaves the joint of two units off every unit's body (section 13). The dummies are in the
schematics too, tied to their rails, so that LVS matches them.

The trip is untrimmed. Row pg_trip holds it to within 27 mV of 0.9 VDD over 40 mismatch samples at ss_cold, the
corner with the least headroom, and the stretch rows pg_trip_corners and pg_trip_sigma run the same 40 samples at the
other corners and bound their standard deviation to 4.5 mV at all four, so that six of it stay inside 27 mV. signoff
applies the kit's mismatch to the extracted block as it would to a schematic: each sample loads the kit's mismatch
sets with its own seed. The block's own configuration, signoff/hood_pg.toml, holds the locked row pg_trip_block, the
same trip bench on the extracted block alone at ss_cold: mean 0.15 mV, standard deviation 2.12 mV, samples from
-3.51 to +8.25 mV, met. The restart bench pg_on (benches/pg_on.sp) holds the block asleep for 2 us and raises PG_EN
with the rail at 0.95 VDD, then again at 0.85 VDD; row pg_restart_false counts PG_RAW over a tenth of the supply
while PG_EN is low or with the rail at 0.85 VDD. The table below gives the comparator's figures at each corner, from
the run of signoff/hood.toml in the CI run of section 15, all on the block's extraction: the trip bench
(benches/trip.sp, the block alone, 40 mismatch samples a corner), the pg_on bench, and the model bench's block runs
(section 11).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - trip less 0.9 VDD, mean of 40 samples, mV
     - 0.82
     - -0.10
     - 0.15
     - 1.67
   * - its standard deviation, mV (row pg_trip_sigma)
     - 2.12
     - 2.14
     - 2.12
     - 2.13
   * - least and greatest sample, mV
     - -2.79, 8.93
     - -3.81, 8.00
     - -3.51, 8.25
     - -1.91, 9.82
   * - delay, rail stepped from 100 mV under the trip to 10 mV over it at TAP (trip), ns
     - 225 to 239
     - 268 to 284
     - 261 to 282
     - 194 to 203
   * - delay on the wake-up's slope at the trip (model par_t_pg_rise), ns
     - 185.0
     - 223.5
     - 220.8
     - 158.5
   * - fall, rail stepped to 50 mV under the trip (model par_t_pg_fall), ns
     - 214.1
     - 256.7
     - 271.9
     - 190.9
   * - restart, PG_EN rising to PG_RAW high (pg_on t_pg_on_ns), ns
     - 135.2
     - 164.5
     - 203.3
     - 90.7
   * - comparator asleep (pg_on i_off_na), nA
     - 0.44
     - 1.59
     - 0.037
     - 21.1
   * - PG_RAW's highest asleep, and after PG_EN at 0.85 VDD (pg_on), uV
     - 0.11, 218
     - 0.35, 208
     - 0.01, 186
     - 13.6, 272
   * - in ON, rail at VDD: divider (trip), uA
     - 0.98
     - 0.79
     - 0.81
     - 1.18
   * - in ON, rail at VDD: comparator over the 40 samples (trip), uA
     - 1.16 to 1.31
     - 0.92 to 1.02
     - 0.86 to 0.99
     - 1.55 to 1.69

Every sample of every corner lies within 9.9 mV of 0.9 VDD, so the worst, +9.82 mV at ff_hot, keeps 17.2 mV of the
27 mV window, and six standard deviations about each corner's mean stay inside it (14.5 mV at most, at ff_hot). The
spread is skewed: at every corner the greatest sample is the same seed, sample 25, some 3.8 standard deviations over
the mean and 5.5 to 5.6 mV over the next sample. On the block's schematic, in the run before it was drawn, the standard
deviation at ss_cold was 2.29 mV and the worst sample -5.33 mV (design notes, section 10).

The drawn block is slower than its schematic: on the wake-up's slope its delay is 159 to 224 ns over the corners,
against 131 to 185 ns on the schematic, inside the design's 300 ns budget; its restart from PG_EN takes 91 to 203 ns,
against 40 to 83 ns, and its fall 191 to 272 ns, against 149 to 170 ns (design notes, sections 2 and 10). The step
of 10 mV over the trip at TAP takes 194 to 284 ns over the 40 samples of the four corners, the most at ss_hot, inside
the 300 ns budget; no row judges that delay. Most of the delay is the lag of TAP behind the rail, through the
divider's own capacitance and the pair's gate-drain capacitance multiplied by the OTA's gain (design notes, section 2),
and the rest the wiring of the comparator's output node. That node, first routed through both drain channels beside
two other nets and up a riser beside VDD's, carried 17.0 fF of wiring and took the step to 308 ns at ss_hot; on a
track of its own, with its riser over its load, it carries 12.0 fF, and the step is 20 ns shorter at ss_hot, the trip
the same within 0.03 mV. The rppd bodies' capacitance is not counted twice: Magic puts about 31 fF on a body node of
each stripe that no device joins, and only the kit's model loads the circuit (design notes, section 12). EN to PG is
3.74 us at worst with QOD low (ss_cold) and 3.82 us from the discharged rail (ss_hot), against the 5 us of wake_pg.

In ON the divider and the comparator draw 2.14 to 2.29 uA at tt over the samples. Asleep the comparator draws 21 nA
at most, at ff_hot, and PG_RAW stays within 14 uV of VSS; enabled with the rail at 0.85 VDD, under the trip, PG_RAW
peaks at 0.19 to 0.27 mV as PG_EN rises and stays low (the run at commit 88db9f5, not read again). The histogram
below (trip.png) is `make plots`'s own run of the trip bench at ss_cold on the extracted block, on the tree of commit
4bf5a65; the same seeds give the same 40 samples as the CI run.

.. image:: trip.png
   :alt: Histogram of the power-good trip error over 40 mismatch samples at ss_cold, extracted block

8. Detector time constant and lag window
----------------------------------------

The detector's rhigh and the ballasts' rppd move apart over the corners against a fixed decap, so the detector does not
track the ramp, and HOOD claims no tracking: the lag of N_RC behind the rail is budgeted at each corner instead. The
table below gives, at each corner, the detector's time constant from the model bench's block run of hood_rcdet, the
trigger inverter's switching point, the largest lag during the wake-up and the clamp gate's peak in it, from the wake
runs, all from the CI run of section 15. The time constant is the fit τ_d = τ_0 + τ_1·V of the detector's lag on a
0.6 V/us ramp of the extracted core, which grows with the rail as the inverter's input capacitance does. The lag window
is the PMOS's threshold less the largest lag: the trigger inverter stays subthreshold while it is positive, and the
design's budget asks 0.2 V of it at every corner.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - detector time constant at a 0.5 V rail, ns
     - 226
     - 253
     - 314
     - 137
   * - detector time constant at the corner's supply, ns
     - 263
     - 285
     - 369
     - 159
   * - rhigh, kohm
     - 58.7
     - 61.0
     - 77.8
     - 36.9
   * - inverter PMOS threshold V_T0 (EKV fit), mV
     - 445
     - 447
     - 574
     - 301
   * - largest lag in the wake-up, QOD low / high, mV
     - 152 / 156
     - 84 / 142
     - 172 / 172
     - 95 / 114
   * - lag window: threshold less largest lag, QOD low / high, mV
     - 293 / 289
     - 364 / 305
     - 402 / 402
     - 206 / 187
   * - clamp gate's peak in the wake-up, QOD low / high, mV
     - 58.2 / 74.5
     - 0.36 / 45.4
     - 108.0 / 109.4
     - 1.63 / 37.6
   * - current into the clamp core, peak in the wake-up, QOD low / high, mA
     - 0.0153 / 0.0147
     - 0.0088 / 0.0087
     - 0.0116 / 0.0116
     - 0.0385 / 0.0387

From ff_hot to ss_cold the time constant spans 0.60 to 1.40 times its typical value, against the ballasts' ±10%: 2.3 :
1, as the design review foresaw. ff_hot binds, with the shortest detector but the lowest PMOS threshold: its window,
301.3 less 95.4 mV, is 206 mV with QOD low, inside the budget's 0.2 V by 6 mV, and there the clamp's gate peaks at only
1.6 mV. With QOD high the wake-up at ff_hot starts from the discharged rail and crosses the low-rail region, where the
ramp is steepest: the largest lag is 114 mV and the window 187 mV, 13 mV short of the design's 0.2 V budget. The budget
is no row of the specification; the clamp's gate then peaks at 37.6 mV and the current into the core's pin at 0.039 mA,
against the 1 mA of wake_clamp, the same as from the idle rail. The budget miss is recorded in signoff/pending's notes,
with the crossings not yet run with QOD high. At ss_hot the wake-up starts from the 0.47 V idle rail, and its largest
lag, 83 mV, is the least of the four. ss_cold lifts N_G the most, to 108 mV, where the clamp, at 0 C with its highest
threshold, still draws next to nothing: the current into the core's pin is about 2 uA at the gate's peak, and its
largest, 11 uA, comes some 20 ns after S1 turns on (the wake run's wave).

9. Mode changes
---------------

Each mode change of the whole macro runs at tt with the sequencer acting, as a row of signoff/hood.toml that counts its
failed checks, on the extracted header, core, power-good block and discharge leg. The first six run with QOD low, the
next four with QOD high, and the last toggles CSEL. The table below gives each case's figures, from the CI run of
section 15; every row has 0 failures.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Row
     - Case
     - Figures
   * - mode_short
     - rail shorted by 0.1 ohm from before EN
     - TIMEOUT 10.10 us after EN; supply 1.56 mA (averaged over 10 ns) against the trickle's 1.68 mA bound,
       2.10 mA raw peak; S1 to S3 never on
   * - mode_load_ramp
     - 20 mA load from mid-ramp
     - rail held at 87 mV, S1 never on, TIMEOUT at 10.10 us; clamp core 0.010 mA
   * - mode_overload
     - 200 mA in ON
     - rail 1.0607 V, 19.3 mV under 0.9 VDD, inside the trip window; pg_raw falls 310 ns after the load, FAULT
       662 ns after it (352 ns after pg_raw falls); header 212 mA at peak, over 0.1 A for 659 ns, 129 nC
   * - mode_short_on
     - 0.1 ohm short in ON
     - pg_raw falls 105 ns after the short, FAULT 462 ns after it (357 ns after pg_raw falls); header 3.81 A at
       peak as the bench's ideal switch closes, then about 1 A (1.06 A at most in a rerun of the deck outside CI
       with the power-good block's schematic before its rework, design notes, section 9); over 0.1 A for 459 ns,
       281 nC
   * - mode_rewake
     - EN low in mid-ramp, high again 1 us later
     - rail 0.766 V at the second EN; PG 2.76 us after it; clamp core 0.015 mA
   * - mode_powerup
     - VDD from 0 in 1 us and in 20 ns, RST_N and EN low
     - rail 6.6 and 6.6 mV; logic outputs under 0.19 and 0.31 V while VDD rises; header gates trail VDD by 177
       and 271 mV; clamp core 1.1 and 82 uA at peak
   * - mode_rewake_qod
     - mode_rewake with QOD high
     - the leg takes the rail from mid-ramp to 0.208 V by the second EN; PG 3.40 us after it; clamp core 0.016 mA
   * - mode_powerup_qod
     - mode_powerup with QOD tied to VDD
     - rail 4.1 and 6.5 mV (limit 50 mV); header gates trail VDD by 177 and 271 mV; clamp core 1.1 and 82 uA
   * - mode_qod_glitch
     - asleep with QOD high, four EN pulses of 15 to 35 ns, three across a rising clock edge
     - no segment on, dis_on high throughout, rail at most 0.04 mV
   * - mode_qod_toggle
     - a wake-up from the discharged rail, then QOD low and high twice in ON
     - PG held, dis_on low, rail at 1.200 V throughout
   * - mode_csel_toggle
     - then CSEL high and low twice in ON, on the 1 nF lane
     - PG held, dis_on low, rail at 1.200 V throughout: the twins switch beside the main segments

A 200 mA overload in ON leaves the rail 19.3 mV under 0.9 VDD at tt, inside the specification's 27 mV trip window,
so whether the macro faults depends on the comparator's offset: at tt it faults. The bench takes either outcome
inside the window as right, and no row asks for an over-current trip.

10. Crossings
-------------

Each block's shortest bench was run once at the six crossings of the specification's ranges by `make crossings`, outside
CI, with the clamp core, the header and the power-good block as their extracted layouts, on the tree of commit c6f178e;
doc/crossings.rst holds every figure. The crossings are: slow devices at 1.08 V and 0 C with worst-case passives
(x_ss_cold_lo); fast devices at 1.08 V and 105 C with best-case passives (x_ff_hot_lo); fast devices with worst-case
passives at 1.32 V, 105 C and 0 C (x_ff_wcs_hot, x_ff_wcs_cold); slow devices with best-case passives at 1.08 V, 105 C
and 0 C (x_ss_bcs_hot, x_ss_bcs_cold). The table below gives the worst of each row over them; every row was met at every
crossing.

.. list-table::
   :header-rows: 1
   :widths: 18 18 34 30

   * - Row
     - Limit
     - Worst over the six crossings
     - Where
   * - cdm_peak
     - at most 2.8 V
     - 1.651 V
     - x_ss_bcs_hot
   * - tlp_peak
     - at most 3.0 V
     - 1.444 V
     - x_ss_bcs_hot
   * - wake_clamp
     - at most 1 mA
     - 0.042 mA
     - x_ff_wcs_hot
   * - wake_pg
     - at most 5 us
     - 3.78 us
     - x_ss_cold_lo
   * - wake_ramp
     - 1.5 to 3.0 us
     - 2.07 to 2.60 us
     - x_ss_bcs_hot to x_ff_wcs_hot
   * - func
     - 0 failures
     - 0 at every crossing
     -
   * - header_drop
     - at most 30 mV
     - 16.80 mV
     - x_ss_bcs_hot
   * - clamp_leak (stretch)
     - at most 50 uA
     - 19.3 uA
     - x_ff_wcs_hot
   * - pg_restart_false
     - 0 failures
     - 0 at every crossing
     -

The largest detector lag of any wake-up, 219 mV, is at x_ff_wcs_cold, where the clamp's gate peaks at 63 mV; the
gate's highest peak, 108 mV, is at x_ss_cold_lo. The power-good block's restart from PG_EN is 106 to 207 ns over the
crossings (x_ss_cold_lo the slowest), and its trip without mismatch 0.1 to 2.4 mV over 0.9 VDD, with 229 to 293 ns to a
10 mV step (pg_on and trip in the same run).

11. Real-number model
---------------------

model/hood_rnm.sv is a real-number SystemVerilog model of the analog core, with hood_core's ports as real-valued
nets and two more inputs for the bench's load on the rail, which real nets can't carry as a current. It reads like
its equations: the rail charges the decap, behind its ESR, through each segment's conductance (the trickle's
ballast and switch, a main segment's on-resistance and saturation), less the divider's, the clamp core's and the
load's currents and the discharge leg's (a resistor while DIS is high, the switch's leakage while it is low); the
header's off-state leakage sets the idle rail; the detector is a first-order lag whose time
constant rises with the rail; the trigger inverter and the clamp are EKV transistors, and the clamp gate's node has
its own capacitance, coupled to the rail and to the detector; the comparator trips at the divider's ratio times the
rail, less its offset, after its delay, and reads low while PG_EN is low and until T_CMP_ON after it rises, the
comparator's restart. The model takes its power-good timing through the same sequencer RTL, which drives PG_EN.

Its parameters come from block runs that the command bench model (benches/model/run.tcl) makes at the same corner
on the same netlists as every other bench. The extracted header runs with one segment on and the others held off (S0a
and S0b for the ballasts, S1 for a main segment's on-current and edges) and with every segment off, for its leakage
and the rail's capacitance; each trickle segment's current is taken less the every-segment-off current at the same
rail voltage, so the leakage of the segments held off beside it is counted once. The extracted clamp core runs with
its terminals forced and on a ramp, and the extracted power-good block on a slow ramp, at the rail's slope at the
trip, stepped under the trip, and from PG_EN rising with the rail over the trip (benches/model/cmp_on.sp, for
T_CMP_ON), and the extracted discharge leg on its kit buffer, its current against the rail on and off
(benches/model/dis.sp). The bench then runs the model in Icarus and the whole macro's wake-up on transistors, both with
QOD high, so that both start from the rail the leg holds down, and holds the model's wake-up time, EN to pg_raw's first
rise, to the transistors' (row model_wake); until commit 28a1d0a it ran the same pair with QOD low too, from the idle
rail, as a figure (wake_error_low_pct), which it no longer does, for CI's time. The twins and the second leg are fitted
from the extracted header and leaf with CSEL high, each as the run with CSEL high less the run with CSEL low. The table
below gives the model's figures beside the transistors' at each corner (model / transistors), from CI at commit
28a1d0a, with its QOD-low pair.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (model / transistors)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - EN to pg_raw's first rise, QOD high, us
     - 2.718 / 2.721
     - 2.997 / 3.002
     - 2.948 / 2.953
     - 2.567 / 2.568
   * - its error (model_wake), %
     - 0.131
     - 0.160
     - 0.168
     - 0.029
   * - rail 10 to 90%, us
     - 2.206 / 2.206
     - 2.425 / 2.425
     - 2.381 / 2.381
     - 2.106 / 2.104
   * - EN to PG, us
     - 3.538 / 3.539
     - 3.778 / 3.819
     - 3.738 / 3.739
     - 3.378 / 3.379
   * - current into the clamp core, peak, mA
     - 0.0110 / 0.0154
     - 0.0076 / 0.0087
     - 0.0094 / 0.0116
     - 0.0341 / 0.0400
   * - largest detector lag, mV
     - 151 / 156
     - 139 / 142
     - 168 / 172
     - 113 / 114
   * - clamp gate's peak, mV
     - 82.3 / 74.5
     - 49.2 / 45.4
     - 120.3 / 109.4
     - 41.4 / 37.6
   * - rail step at S1, mV
     - 70.9 / 70.9
     - 68.5 / 65.5
     - 67.1 / 67.1
     - 81.0 / 80.7
   * - drop at 20 mA in ON, mV
     - 12.07 / 12.05
     - 16.97 / 16.82
     - 14.05 / 13.98
     - 11.41 / 11.41
   * - rail when EN rises, QOD high, mV
     - 0.036 / 0.036
     - 0.61 / 0.60
     - 0.0016 / 0.0012
     - 4.69 / 4.61
   * - EN to pg_raw, QOD low: error (wake_error_low_pct), %
     - 0.187
     - 1.361
     - 0.160
     - 1.927
   * - idle rail when EN rises, QOD low, mV
     - 33.9 / 31.1
     - 491 / 472
     - 2.60 / 2.77
     - 311 / 243

The fit of each ballast is within 0.12% at every corner, and the discharge leg's within 0.003%: a resistor, 759, 849,
831 and 696 ohm at tt, ss_hot, ss_cold and ff_hot, ballast and switch together, and the twins' and the second leg's
within 0.27% (R_S0A2 2022, 2317, 2226 and 1857 ohm; R_DIS2 765, 858, 839 and 704 ohm). From the discharged rail the
model and the transistors agree within 0.17% at every corner, and on the 2 nF lane with CSEL high within 0.16% (CI at
commit 55dfc8a, whose model bench ran that comparison too: 0.111, 0.158, 0.124 and 0.043%). With QOD low the error is
largest at the hot corners, 1.93% at ff_hot and 1.36% at ss_hot: there the idle rail is the balance of two leakages, the
header's and the clamp's, which barely change with the rail, and the model's clamp, one EKV fit over the gate's whole
swing, has a slope factor of 1.30 where the device near a zero gate has about 1.42, so its leakage there is 11 to 19%
low (0.85 uA of 6.5 uA at ff_hot) and its idle rail 67 mV high; its wake-up then runs 47 ns ahead. A fit of the clamp
over gates up to 0.3 V alone brought the QOD-low error at ff_hot to 0.54% in a trial outside CI, but degenerated at
ss_hot, and was not kept; a slope factor that varies with the gate would be the fix. With QOD high the discharge leg,
not that balance, sets the rail. The comparator's fitted delays, par_t_pg_rise and par_t_pg_fall, are in the table of
section 7; its fitted restart, par_t_cmp_on, is 135.0, 164.4, 203.2 and 90.6 ns at tt, ss_hot, ss_cold and ff_hot,
within 0.2 ns of pg_on's t_pg_on_ns (all on the extracted block). The model's typical defaults in model/hood_rnm.sv are
refitted to the drawn blocks and agree with this run's fit at tt: R_DIV 1.2216 Mohm, V_OS 0.723 mV at TAP, T_PG_RISE
185.0 ns, T_PG_FALL 214.1 ns, T_CMP_ON 135.0 ns, R_DIS 758.8 ohm, R_S0A2 2022 ohm and R_DIS2 765 ohm. The bench took 189
to 277 s a corner in that run, most of it the transistors' wake-ups.

The compared time is EN to pg_raw, not EN to PG, since EN to PG adds the sequencer's fixed counts, which would agree
whatever the analog parameters. The model does not hold where the rail goes below VSS: it has no junction to VSS, so
an ideal current load left on with every segment off drives its rail negative.

12. Sequencer
-------------

The sequencer (rtl/hood_seq.sv) takes EN, RST_N and pg_raw through two-flop synchronisers; EN low or RST_N low
clears every output at once, with no clock edge, and the clear is released through the synchroniser. Its ninth
output, pg_en, is a flop on the gated clock that rises with S0a and stays high in every state that reads pg_raw,
FAULT included, until EN falls or RST_N is low; it switches the comparator's bias (section 7). Its tenth, dis_on, is
QOD and not the run flop, one gate (sg13g2_nor2b_1 in the synthesised netlist): high at once when EN or RST_N falls
with QOD high, low a cycle before S0a, and never high while the run flop is, so never with a segment on or in FAULT;
it drives the discharge leg through a kit buffer (section 5.1). The synchronisers run
on the wake gate, a kit clock gate (sg13g2_lgcp_1) on CLK whose GATE is EN and RST_N: its latch takes EN with no flop
between, so its clock carries whole high phases only, its first rise is CLK's first rise after EN, and S0a still
comes on the third clock edge after EN. While the lane sleeps it holds that clock low, so the run flops, the pg_raw
synchroniser and the state's clock gate stop. The state, filter and output flops sit behind that second clock gate,
which shuts in ON while pg_raw is high and opens on the first low sample. The logic draws 10.13 uA idle in ON (iq,
tt, the flow's final netlist): the wake gate's clock runs in ON and drives, on every edge, eight sg13g2_buf_4 of the
flow's clock tree (two of them delay buffers) and the clock pins of the synchronisers and of the state's clock gate.
It draws 0.337 uA asleep at tt and 3.07 uA at ff_hot (sleep).

Two command benches of signoff/hood.toml judge it once, at tt. seqtb runs a self-checking SystemVerilog bench
(tb/hood_seq_tb.sv) around the RTL and the real-number model of section 11, and a reset test (tb/hood_seq_reset_tb.sv)
of the synthesised netlist on the kit's cell models in Icarus. flow runs the sequencer through the kit's stock OpenROAD
flow (flow/hood_seq_flow.tcl) with the slow and fast corners and a 5% derate, routed, and times the routed layout with
its extracted parasitics, one corner an OpenROAD run. The table below gives their figures, from the CI run of
section 15.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - seqtb failures: 26 cases, 7 on the model and 19 with pg_raw driven
     - 0
     - 0 (seq_bench)
   * - seqtb unknown_outputs: 5 reset runs, 1850 checks (45 outputs unknown at power-up, as expected)
     - 0
     - 0 (seq_reset)
   * - flow route_violations
     - 0
     - 0 (seq_route)
   * - flow setup and hold slack, slow corner, ns
     - 9.280 and 0.340
     - at least 0
   * - flow setup and hold slack, fast corner, ns
     - 9.718 and 0.099
     - at least 0
   * - layout: die, cells (fill aside)
     - 114.7 x 114.7 um, 191 cells: 26 flops, 2 clock gates, 14 clock buffers
     - -

The setup slack is that of the 10 ns bound on the asynchronous inputs' paths to their synchronisers; the wake gate's
enable, timed against CLK by the kit cell's own setup arc within that bound, has 9.36 ns at the slow corner, and the
flow's timing runs stop if no timed path reaches it. The worst clocked path has 17.3 ns at the slow corner and
18.8 ns at the fast. The hold slack at each corner is the outputs' hold against their registers, seg_on[3]'s the least.
The state gate's enable is timed by the kit cell's own setup and hold arcs, and the falling-edge synchroniser on the
inverted clock. The flow's pins are fixed where the macro's wires meet them (flow/hood_seq_pins.tcl), and its LEF, GDS,
database and final netlist go to build/flow (`make macro`, or `make flow`), where layout/hood.tcl reads them; the flow's
own LVS is not run, since it fails as installed, and the macro's LVS covers the routed block (section 13.1).

seqtb runs the model at its typical defaults (model/hood_rnm.sv), which are refitted to the drawn power-good block:
its comparator's divider, offset, rise and fall delays are the model bench's fit at tt (section 11). Its restart alone
is the bench's own, 200 ns in place of the fitted 135.0 ns, so that rewake_model can time it: the case read 200.00 ns
from PG_EN to pg_raw. The chatter case on the model, chatter_model, was changed for the slower comparator, whose
output holds for its rise and fall delays, some 200 ns at tt (design notes, section 10).

The bench's cases are these; each names what it checks when it fails:

- wake_load_sleep: a wake-up on the model from an empty rail, 20 mA in ON, and EN low: S0a at EN, S0b 25 cycles on,
  S1 only on the 4th high sample of pg_raw, steps 5 cycles apart, PG, and every output off at once when EN falls.
- en_after_idle: EN after 10 us idle, the synchronisers' clock stopped, at four phases of the clock: S0a on the 3rd
  rising edge.
- stopped_clock_en, stopped_clock_rst: the clock stopped in each state from OFF to FAULT, then EN or RST_N low: every
  output clears with no clock edge, TIMEOUT too.
- timeout_clears: TIMEOUT at the deadline, held while pg_raw returns, cleared when EN falls.
- en_pulse_high, rst_pulse_high, en_pulse_low, rst_pulse_low: pulses shorter than a clock. A short high pulse of EN
  or RST_N never passes both synchroniser flops and is ignored; a short low pulse clears every output at once in any
  state, after which the sequence restarts from S0a and reaches PG (a glitch low on EN costs a whole wake-up).
- en_low_every_state: EN low in each state with the clock running: every output off at once.
- short_from_en: the rail shorted (10 S) from before EN, on the model: TIMEOUT exactly 250 cycles after S0a; S1 to
  S3 and PG never on.
- load_ramp: 20 mA from mid-ramp, on the model: S1 never on, TIMEOUT at the deadline.
- short_in_on, overload_in_on: a short and a 500 mA overload in ON, on the model: FAULT on exactly the 8th low
  sample, every segment off, TIMEOUT held until EN falls.
- chatter_model: on the model, in ON a load that moves the rail 20 mV either side of the trip in halves of 260 ns
  (some 6 samples, inside the loss filter) and then holds it under the trip for 910 ns of every 988 ns; on the
  trickle ramp a load switched on 40 mV over the trip and off 40 mV under it, whose first pg_raw run takes the
  sequencer to S1: every S1 and FAULT judged against the samples.
- chatter_runs, chatter_random: pg_raw driven directly, in runs and at random: S1 only after 4 consecutive high
  samples, FAULT only after 8 consecutive low ones.
- pg_en_states: pg_en in each state: low asleep and in OFF, high from S0a in every state to ON and in FAULT (by loss
  and by the deadline), one rise a wake-up, cleared at once by EN or RST_N low.
- en_toggle_states, rst_low_states: EN low for 4 cycles, or RST_N low for 11, in each state with the clock running:
  every output and pg_en off at once, the run synchroniser clear and its clock stopped; then S0a within 3 cycles,
  and PG.
- wake_stopped_clock: asleep with the clock stopped low or high, in four orders of EN and the clock: EN with the
  clock stopped moves nothing, and S0a comes with pg_en on the 3rd rising edge once both are there, then PG.
- en_glitch_asleep: 160 EN pulses of 1 to 39 ns asleep at random phases from a fixed seed, with the clock running
  and stopped low or high: no output nor pg_en ever rises, and the run synchroniser ends clear with its clock
  stopped; a lasting EN then wakes normally.
- rewake_model: on the model, QOD low, EN low in ON with the rail still over the trip: pg_raw low at once with pg_en;
  EN high again: pg_raw low until the comparator's restart after pg_en rises, then S1 and PG. The model's discharge leg
  follows dis_on in every case on the model; with QOD high it would take the rail under the trip asleep.
- dis_on_states: dis_on in each state with QOD high and low: QOD asleep and in OFF until the run flop is set, low from
  then in every state to ON and in FAULT (by loss and by the deadline), never on with a segment; QOD again at once
  when EN or RST_N falls.
- qod_toggle_on: QOD toggled at random times (fixed seed) in ON and in FAULT: dis_on stays low and no output or pg_en
  moves; EN low then gives dis_on = QOD.
- dis_on_reset: RST_N low with EN high, from ON: dis_on high at once with QOD high, low with QOD low, following QOD
  while RST_N is held low; RST_N released: dis_on off with the run flop a cycle before S0a, then PG.
- Every case but rewake_model runs with QOD high, and en_glitch_asleep checks that dis_on never falls through its 160
  pulses; the bench's monitor judges dis_on at every clock edge and whenever EN or RST_N falls.
- At every check of every case, no output is unknown. The reset test's fifth run has the clock stopped high from
  power-up.

13. Layout
----------

Four blocks are drawn in Magic with the kit's device generators, extracted with their capacitance, and signed off by
their own configurations in the CI run of section 15: zero DRC errors and an LVS match against their schematics. The
whole macro is drawn from them (section 13.1). The project's own rule script gives no wide-metal spacing error on any
of them, and LU.b at worst 5.1 um on the core, 7.7 um on the header, 11.6 um on the power-good block and 5.4 um on
the discharge leg, against 20 um (`make rules`); it also finds each supply's labels on one piece of metal in every
block. signoff runs no antenna rules, so `make rules` runs the kit's antenna deck too (layout/antenna.tcl, one thread),
and fails on any marker: it found none on the four blocks and the macro, in 3 to 28 s each. The pictures below are
drawn by KLayout from the GDS (`make layout-png`).

The clamp core (layout/hood_esd.tcl, 83 x 75 um, 6232 um²) has the three MIM units of the detector at the top, the
trigger below them, and the finger array of the clamp, 8 x 375 um at L = 0.13 um, at the bottom, inside a ptap guard
ring, with the gate bus fed from the middle (signoff/hood_esd.toml: 14 devices and 2 ports match).

.. image:: hood_esd_layout.png
   :alt: Layout of the clamp core

The header (layout/hood_header.tcl, 147.7 x 105.2 um, 15538 um²) has its three main segments side by side as columns
of 262 fingers of 10 um in six rows, in one n-well on VDD, each with its gate spine at its right. Source (VDD) and
drain (VDDG) bands alternate over the rows, TopMetal1 straps cross them, and four TopMetal2 plates, VDD and VDDG in
turn, lie across the straps. Below the array runs the driver strip, each segment's driver under its column (first
PMOS 4 um, second-stage NMOS 14 um, last-stage PMOS 90 um, the weak pull-down NMOS 2/2 um) and the trickle cell at
its left, its ballasts in a row beneath. The twins of S0a and S0b stand in the corner above the trickle cell and left
of the array, in a strip of their own (substrate tie, NMOS row with the NAND2 first stages, gate bars, PMOS row, well
tie on the array's well), their ballasts above them and their far ends on the array's second VDDG band; CSEL enters at
the cell's lower edge on Metal3 (signoff/hood_header.toml: LVS matches). The main
segments' L is set where the drop times the off-state current stops falling, as the table below shows
(`make header-l`, outside CI: a schematic sweep of one main segment of 2620 um in 10 um fingers on the kit's PMOS model,
20/3 mA drawn from it at ss_hot and its off-state current into a grounded rail at ff_hot, both scaled to three
segments; the last column is the off-state current of a header sized for the same 17 mV). L = 0.4 um buys nothing
more and needs a third more gate and area; L = 0.2 um misses the 8 uA of sleep_header at any drop that leaves the
metal its share.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - L, um
     - Drop at ss_hot, mV
     - Off-state at ff_hot, uA
     - Drop x off-state
     - Off-state at 17 mV, uA
   * - 0.13
     - 7.48
     - 50.19
     - 375.5
     - 22.09
   * - 0.20
     - 11.57
     - 12.25
     - 141.8
     - 8.34
   * - 0.30
     - 16.81
     - 6.91
     - 116.2
     - 6.84
   * - 0.40
     - 21.95
     - 5.28
     - 116.0
     - 6.82

.. image:: hood_header_layout.png
   :alt: Layout of the header

The power-good block (layout/hood_pg.tcl, 52.8 x 244.0 um, 12882 um²) is one cell, its height set by the bias
resistor's 200 um stripes. From the bottom: the substrate tie, the NMOS gate channel, the NMOS row, the drain
channels, the PMOS row, its gate channel, the n-well tie, a resistor channel and the resistor row, the bias
resistor's two parts at the left and the divider at the right. Each channel holds one Metal3 track a net, every
terminal drops to its track on a Metal2 stub, and the tracks of a net meet on a Metal4 riser placed among its
terminals; the six pins are the risers' lower ends at the bottom edge. The input pair and the mirror are drawn
D A B B A D, each device two fingers mirrored about the centre, between dummies of a finger's size. The divider is a
row of a dummy unit, the five units in one orientation and a dummy unit, with TAP leaving the joint of two units
downwards, off every unit's body. Bent resistors are drawn as straight kit stripes 0.8 um apart, joined end to end on
Metal2 (design notes, section 10). The comparator's output node has a drain channel of its own between the two others,
and its riser stands over its load, so that it carries 12.0 fF of wiring, not the 17.0 fF of its first routing
(section 7). Its extraction is simulated as Magic gives it, each transistor a single finger (signoff/hood_pg.toml: 31
devices and 6 ports match).

.. image:: hood_pg_layout.png
   :alt: Layout of the power-good block

The discharge leaf (layout/hood_dis.tcl, 12.8 x 31.7 um, 408 um²) holds its two legs in two columns, each from VSS at
the bottom to VDDG at the top, inside a substrate tie ring: the first leg's switch, 8 fingers of 5 um, and the second
leg's DIS switch share the bottom row and one DIS strap, the second leg's CSEL switch stands on its DIS switch, and the
two ballasts, rppd stripes of 4 x 11.2 um, stand side by side above them, joined at the top by one VDDG bar. Two
TopMetal1 plates, VSS below and VDDG above, are its rail pins; DIS and CSEL leave on Metal2 at the left edge. Every
piece of a leg's path is drawn for 3 mA or more against the kit's current figures (signoff/hood_dis.toml: LVS
matches).

.. image:: hood_dis_layout.png
   :alt: Layout of the discharge leg

13.1. The whole macro
~~~~~~~~~~~~~~~~~~~~~

layout/hood.tcl reads the four drawn blocks, the sequencer's routed block from the kit's OpenROAD flow and the kit's
buffer cells into Magic as they are, places them, draws every wire itself and writes the macro's GDS and LEF (`make
macro`). The sequencer's block stands at the left with the seven kit buffers of hood_core in a column beside it, the
header in the middle and the clamp core at the right, between the header and the VDDG pin, with the discharge leg
beside it at the bottom right, its VSS plate under the VSS band and its VDDG plate under a TopMetal2 piece of the
rail; the leg's enable runs from the buffer column along under the VSS band on Metal3. The power-good block lies
turned over the sequencer, its pins to the left. signoff/hood_macro.toml signs the macro off against its own LVS level,
spice/hood_macro.spice, which puts the clamp core on VDDG by name and takes the sequencer from the flow's final netlist
(191 kit cells with the clock tree and hold buffers): zero DRC errors, an LVS match, the LEF true of the layout, and
cdm_macro on the whole extraction (section 6). The rule script finds no wide-metal spacing error on the macro, LU.b at
worst 11.6 um, and the 2,178 labels of VDD, VSS and VDDG at every level on three pieces of metal, one for each supply;
LVS alone could not show VSS whole, since every block's ties join through the substrate (design notes, section 11).

The table below gives the macro's area and each block's.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell
     - Width x height, um
     - Area, um²
     - Share of the macro
   * - hood_macro, the whole macro
     - 404.0 x 192.8
     - 77891
     - 100%
   * - hood_header, header
     - 147.7 x 105.2
     - 15538
     - 19.9%
   * - hood_seq, sequencer's routed block
     - 114.7 x 114.7
     - 13147
     - 16.9%
   * - hood_pg, power-good block
     - 52.8 x 244.0
     - 12882
     - 16.5%
   * - hood_esd, clamp core
     - 83.4 x 74.7
     - 6232
     - 8.0%
   * - hood_dis, discharge leaf, two legs
     - 12.8 x 31.7
     - 408
     - 0.5%
   * - seven kit buffers (5 sg13g2_buf_2, 2 sg13g2_buf_1)
     - 2.4 x 26.5
     - 60
     - 0.1%

The rest, 38%, is the supply bands, the rail metal and the channels between the blocks. The macro's own rail metal from
the VDD pin through the header to the VDDG pin is about 83 mohm at 27 C by hand (107 mohm at 105 C, 160 mohm with the
kit's high values; design notes, section 11), which adds 2.1 to 3.2 mV at 20 mA and 105 C to the header's 16.8 mV at
ss_hot, and 0.17 to 0.32 V at 2 A.

.. image:: hood_macro_layout.png
   :alt: Layout of the whole macro

13.2. Placing the macro
~~~~~~~~~~~~~~~~~~~~~~~

The LEF (build/layout/hood_macro.lef) gives the macro as a block of 404.0 x 192.8 um, its pins as the table below
lists them, and every other shape under obstructions on every layer up to TopMetal2, so nothing may be routed over it.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Pin
     - Layer
     - Where
   * - VSS
     - TopMetal2
     - band along the bottom edge, 404 x 12 um
   * - VDD
     - TopMetal2
     - band across the top, 404 x 20 um, y 155 to 175 um
   * - VDDG
     - TopMetal2
     - bar along the right edge, 6 um wide, y 14.6 to 122.0 um, next to the clamp core and the discharge leg
   * - CLK, RST_N, EN, QOD, PG, TIMEOUT
     - Metal3
     - left edge, y 81 to 102 um
   * - CSEL
     - Metal2
     - left edge, y 2.6 to 3.1 um, under the VSS band
   * - VREF
     - Metal4
     - left edge, y 165.9 um

- Supplies. VDD and VSS are straps of the SoC's grid: join each band along its length, from TopMetal2 or from
  TopMetal1 vias dropped onto it. VDD must be up before EN rises; the macro holds the lane off while RST_N or EN is low.
- Lane rail. Join the lane's VDDG grid to the VDDG bar along its whole length. The lane's own rail must not reach the
  macro's VDD or VSS anywhere else, and no second clamp or header may hang on VDDG without its own review.
- Decap. Put the lane's decap, or its largest part, at the VDDG bar's lower half, beside the clamp core: cdm_macro and
  the stress figures assume the decap at the pin with 0.2 ohm ESR, and a pulse that reaches the clamp through more
  rail than the bar adds about 0.2 V at 2 A for each 0.1 ohm.
- Reference and logic. Route VREF as an analog net, shielded from the lane's switching nets, with its 10 kohm source
  near the pin; CLK, RST_N and EN need real edges from the SoC's cells, and CLK a frequency from 20 to 33 MHz (section
  5.2). Tie QOD to VDD or VSS: it is static, and the macro reads it only while the sequencer is cleared. Tie CSEL to
VDD for a 2 nF lane decap and to VSS for 1 nF (section 5.3); it is static. The macro's
  own logic runs on VDD.

14. Limits of these figures
---------------------------

Eight limits apply to the figures in this datasheet.

- ngspice models only active-MOS conduction, with no snapback or breakdown. The stress figures hold only while the clamp
  carries the pulse as an ordinary MOSFET; what the rail does if a junction breaks down or a parasitic bipolar snaps
  back is not simulated. The peaks, 1.4 to 1.65 V, stay well under the sg13_lv devices' breakdown, but that margin is
  not shown by a simulation.
- The stress voltages lie beyond the range over which the sg13_lv models are fitted. Under the pulses the clamp and the
  trigger see up to 1.65 V at 2 A, past the 1.2 V nominal supply and the currents the models were fitted to.
- Extraction adds no metal resistance. The extracted blocks carry their capacitance only, and the core's and the
  header's metal is estimated by hand from the drawn layouts with the kit's sheet and cut values (design notes, sections
  6 and 9). The core's rail and ground metal, about 77 mohm, adds some 0.15 V at 2 A (0.29 V with the kit's high
  values), which would put the worst decap peak near 1.94 V against 2.8 V. The header's, VDD pin to VDDG pin, is about
  30 mohm typical and 52 mohm with the kit's high values (38 and 67 mohm at 105 C). On the drawn macro, with the header
  reached at its plates' ends and the macro's own rail metal, VDD pin to VDDG pin is about 83 mohm typical at 27 C,
  107 mohm at 105 C and 160 mohm with the kit's high values (design notes, section 11), which adds 2.1 to 3.2 mV at
  20 mA and 105 C: the header and its metal would drop 18.9 to 20.0 mV at ss_hot, at the 20 mV it is given with the
  high values and inside the row's 30 mV. The power-good block's metal resistance is not estimated. Its extraction
  holds the capacitance of its own routes, TAP's among them; its routes to VREF and to the sequencer are in the macro's
  extraction, which cdm_macro simulates, and the wake rows of hood.toml do not simulate them (design notes, section
  10).
- The kit gives only DC current densities (11 years at 105 C) and none for a pulse. A rail short in ON passes the
  header's current until FAULT, 281 nC over 459 ns in mode_short_on, whose 3.81 A peak comes as the bench's ideal switch
  closes, and then about 1 A (1.06 A at most and the spike some 2 ps long in the rerun of section 9, with the power-good
  block's schematic before its rework). At the 2 A that the design notes take for that current, the header's TopMetal1
  straps reach up to 18.1 mA/um and its TopMetal2 plates 31 mA/um, over the kit's DC figures of 15 and 16 mA/um; at the
  20 mA load every piece is under about 1% of its figure. The straps are kept as drawn.
- Every offset is untrimmed. The comparator's trip, VREF's divider ratio and the detector's thresholds are as drawn; the
  trip's spread is the mismatch run of section 7.
- The quick discharge is judged on 1 nF. The leg is sized for the bench's 1 nF decap; a 2 nF lane needs CSEL high,
  which adds the second leg (section 5.3).
- The iq and sleep benches simulate the sequencer's cells as the flow places them, without the routed block's wiring
  capacitance, so the drawn macro draws somewhat more in ON than the iq row reads. Asleep at ff_hot the macro misses
  the sleep and sleep_qod rows, 10.75 and 10.78 uA against 10 uA (section 4.1, signoff/pending).
- With QOD low the model's wake-up is 1.93% early at ff_hot and 1.36% at ss_hot (section 11), against 0.17% at worst
  with QOD high, the mode row model_wake judges: the model's clamp leakage at a zero gate, which sets the idle rail, is
  11 to 19% low.

15. Runs
--------

Every figure above names its source: the model, a schematic, or an extracted layout (in the runs of signoff/hood.toml,
the clamp core, the header, the power-good block and the discharge leg are their extracted layouts). They come from
these runs:

- CI on a clean clone at commit 28a1d0a (`bash .ci/run`, empty HOME; 977 s on 8 cores, over the 15 minutes it is
  held to, which the model bench's shorter run of the next commit brought back: section 2.7 of README.md). `make test`
  runs the project's rule script and the kit's antenna deck, the known-answer tests and `signoff run` on the six
  configurations side by side. With QOD and CSEL low every row keeps its limit and checks; against the CI run at commit
  88db9f5 the figures moved only with the redrawn comparator output, the leg's and the twins' capacitance on the rail
  (wake_pg 3.74 against 3.78 us at ss_cold, wake_clamp by up to 3 uA, the trip's samples by 0.03 mV), with the sleep
  rows' new cells (9.836 against 9.722 uA at ff_hot), with the model, now run from the discharged rail, and with the
  flow's slacks. CI at commit f30fb35, before the decap select (753 s), gave the quick discharge's figures within
  0.5% of these.

  - signoff/hood.toml: every row of section 4 but iq, the four sleep rows, cdm_core, header_drop_block, s0a_current,
    pg_trip_block and dis_leaf_current, and the figures beside them, the
    wake-up and the quick discharge of section 5, the comparator's figures of section 7, the detector's figures of
    section 8, the mode changes of section 9, the model's figures of section 11 and the sequencer's of section 12.
    Verdict SIGNOFF PASS hood: 48 of 48 rows met, the stretch rows clamp_leak, pg_trip_corners, pg_trip_sigma and
    qod_charge met, 4 of 4 faults caught; the sleep benches then simulated Yosys's netlist of the logic.
  - signoff/hood_esd.toml: cdm_core at the four corners (section 6), and the core's DRC and LVS (section 13). Verdict
    SIGNOFF PASS hood_esd, 1 of 1 fault caught.
  - signoff/hood_header.toml: header_drop_block, s0a_current and s0a_twin_current, and the header's DRC and LVS
    (section 13). Verdict SIGNOFF PASS hood_header, 3 of 3 faults caught.
  - signoff/hood_pg.toml: pg_trip_block at ss_cold on the extracted block with its mismatch (section 7), and the
    block's DRC and LVS (section 13). Verdict SIGNOFF PASS hood_pg, 1 of 1 fault caught.
  - signoff/hood_dis.toml: dis_leaf_current, dis_leaf_current_both and dis_leaf_leg_match at the four corners on the
    extracted leaf (sections 5.1 and 5.3), and the leaf's DRC and LVS (section 13). Verdict SIGNOFF PASS hood_dis, 1 of
    1 fault caught.
  - signoff/hood_macro.toml: cdm_macro at the four corners on the whole extraction (section 6), and the macro's DRC,
    LVS against spice/hood_macro.spice and LEF check (section 13.1). Verdict SIGNOFF PASS hood_macro, 1 of 1 fault
    caught.
  - `make rules`: LU.b, wide-metal spacing and supply continuity of the four drawn blocks and the whole macro, and the
    kit's antenna deck on each (section 13).

  signoff/pending then listed no row: every row was built and met, and every block and the whole macro are drawn. Its
  notes record two figures that are no rows and miss the design's own aims: the lag window at ff_hot with QOD high
  (section 8) and the model's error with QOD low (section 11). It now lists the rows sleep and sleep_qod, missed at
  ff_hot on the flow's final netlist of the logic (section 4.1).

- The planted faults of that run, eleven in all, each a patch that signoff's fault check applies to a copy of the
  project; a fault in a drawn block patches its layout script, and its schematic too where the slip would be in
  both, and its build redraws the block. Every one was caught:

  - header_well_on_rail (hood.toml): the main segments' n-well tied to the gated rail, in the header's layout script
    and schematic; mode_short counts 4 failures.
  - seq_loss_filter_short (hood.toml): the sequencer's loss filter faults on the 7th low sample; seq_bench counts
    its failures.
  - seq_dis_ungated (hood.toml): dis_on driven from QOD alone, through a kit buffer, not gated by the run flop, so the
    leg pulls on the rail while the header drives it; seq_bench counts its failures.
  - pg_switch_gate_inverted (hood.toml): the comparator's bias switch with its gate on PG_EN in place of its
    inverse, in the power-good block's layout script and schematic; the bias resistor conducts while the lane
    sleeps, and sleep_tt reads over 0.5 uA.
  - clamp_row_off_gate_bus (hood_esd.toml): one row of clamp fingers left off the gate bus; LVS fails.
  - header_gate_off_driver (hood_header.toml): one main segment's gate spine stopped short of its driver; LVS fails.
  - trickle_ballast_half (hood_header.toml): S0a's ballast drawn at half its length; s0a_current reads over 0.8 mA
    at every corner.
  - twin_gate_on_base_driver (hood_header.toml): the gate of S0a's twin tied to S0a's driver, in the header's layout
    script and schematic, so that CSEL selects nothing; with CSEL low s0a_current reads 0.91 to 1.41 mA, over 0.8 mA.
  - header_well_on_rail, as drawn with the twins: the twins' strip keeps its own well on VDD, apart from the array's.
  - pg_tap_wrong_unit (hood_pg.toml): the divider's TAP drawn one unit down, in the layout script alone; LVS fails,
    the divider's resistors differing in length from the schematic's.
  - dis_ballast_shorted (hood_dis.toml): the leaf's VDDG bar drawn from the ballasts' lower heads, across them, in the
    leaf's layout script and schematic; dis_leaf_current reads 10.4 to 24.9 mA, over 2 mA at every corner.
  - macro_rail_on_vss_plate (hood_macro.toml): the macro's VDDG plate over the clamp core placed by the core's VSS
    plate in place of its VDDG_ESD plate, in the macro's layout script alone; VDDG is shorted to VSS and LVS fails.

- CI on a clean clone at commit dd0ade6 (`bash .ci/run`, empty HOME; 975 s on 8 cores, the iq bench's logic run of
  616 s its critical path): SIGNOFF PASS for the six configurations, with hood.toml's figures, the worst over each
  row's corners, equal to those of the run above (the sleep benches still on Yosys's netlist), and iq 12.749 uA at tt,
  as the iq runs below give it.
- CI on a clean clone at commit 17777c4 (995 s), with the sleep benches on the flow's final netlist too: SIGNOFF OPEN
  for hood.toml, 46 of 48 rows met, sleep and sleep_qod missed at ff_hot (10.751 and 10.782 uA) and listed on
  signoff/pending, the sleep figures equal to those of the run below, and SIGNOFF PASS for the other five.
- `signoff sim signoff/hood.toml sleep sleep_qod --corner tt,ss_hot,ss_cold,ff_hot --out build/sleep_run` on the tree of
  commit 3a19426, whose sleep benches simulate the flow's final netlist of the logic: the sleep figures of sections 4,
  4.1, 5.1 and 12. sleep and sleep_qod are missed at ff_hot (10.751 and 10.782 uA) and stand on signoff/pending.
- `signoff sim signoff/hood.toml iq --corner C --out build/iq_C`, once for each of tt, ss_hot, ss_cold and ff_hot, four
  runs side by side, on the tree of commit a263eb3: iq at the four corners (sections 4 and 4.1), the row's figure at
  tt; outside CI for the other three.
- `signoff sim signoff/hood.toml wake qod --corner ss_hot,ss_cold --at t_clk=50e-9` and `... --corner ff_hot --at
  t_clk=30e-9`, outside CI, on the tree of commit f30fb35: the clock range of section 5.2; and an OpenSTA run of the
  flow's two timing sessions on its routed layout with the SDC's period at 30 ns, outside CI.
- `signoff sim signoff/hood.toml qod --corner tt,ss_hot,ss_cold,ff_hot --at csel=1` and `... --at c_lane=2e-9`,
  outside CI, on the tree of commit 55dfc8a: the mis-set pins of section 5.3.
- Plain ngspice reruns, outside CI, of signoff's own 40 seeded trip decks at ss_hot with the power-good block's
  extraction edited (the bodies' capacitors removed; the stripes' ends trimmed; the output node's wiring removed,
  halved or cut from VDD), and trip runs of the block redrawn with shorter divider stripes, on the tree before commit
  f30fb35: the double count and the delay's cause (section 7; design notes, section 12).
- `make crossings`, outside CI, on the tree of commit c6f178e with the three blocks extracted: section 10
  (doc/crossings.rst names its run).
- `make header-l`, outside CI: the channel-length table of section 13.
- `make plots`, outside CI, on the tree of commit 4bf5a65 with the four blocks extracted: the curves of sections 5
  to 7 from its own runs of the wake, cdm, tlp and qod benches by `signoff sim` at tt and ss_hot (qod also on the
  2 nF lane with CSEL high, the rows' runs) and of the trip bench at ss_cold. It installs gnuplot from Debian when it
  is missing.
- `make layout-png`: the layout pictures of section 13.
- `signoff sim sweeps/macro_wake.toml wake_macro --corner tt`, outside CI, at commit 88db9f5's tree with the deck's
  shunt option of the next commit (62 minutes on one core): the whole extracted macro's wake-up of section 5.
- A rerun of the mode_short_on deck outside CI with the power-good block's schematic before its rework, with the gate
  of S1 saved (design notes, section 9): the header's current after the short's first picoseconds, in sections 9 and
  14.
- The design notes, sections 2 and 4: the comparator's design figures in section 7 and the wake gate's share of the
  logic's sleep current in section 4.1; sections 6 and 9: the hand estimates of the core's and the header's metal in
  section 14; section 10: the power-good block's figures on its schematic and its delay budget, in section 7; section
  12: the comparator's output node and the rppd bodies' capacitance.
