.. --------------------------------------------------------------------------------------------------------------------
.. datasheet.rst : HOOD datasheet
.. --------------------------------------------------------------------------------------------------------------------

HOOD datasheet
==============

Header and overstress discharge for a 1.2 V lane rail, IHP SG13G2, sg13_lv devices only.

1. What HOOD is
---------------

HOOD is a hard macro that switches the always-on 1.2 V supply VDD onto a lane's rail VDDG through a segmented PMOS
header. A sequencer paces the header so that the rail ramps in 1.5 to 3 us and reports power-good on PG. While the
lane is unpowered, an RC-inverter-NMOS clamp on the rail keeps the rail's decap under 2.8 V when a 2 A
charged-device-like pulse hits it. HOOD's distinguishing technique is its current-bounded wake-up (section 5): the
ramp starts on a trickle segment whose ballast passes less current than the clamp's 1 mA limit, so a false trigger
of the clamp during a wake-up can never divert more than the trickle supplies.

The macro holds the header (hood_header: the trickle cell hood_seg_trickle, with S0a's 2.0 kohm and S0b's 1.2 kohm
rppd ballasts, and three main segments hood_seg of 2620 um each at L = 0.3 um, 7.86 mm in all), the clamp core
(hood_esd: detector hood_rcdet, inverter hood_inv, clamp hood_clamp), the power-good divider and comparator (hood_div,
hood_pgcmp) and the sequencer (rtl/hood_seq.sv), as the block diagram below shows. The header and the clamp core are
drawn and extracted (section 13); the power-good block and the whole macro are not drawn yet.

::

    VDD ──┬────────────────────────┬──────────────────────────────┐
          │ S0a, S0b: PMOS + rppd   │ S1..S3: 3 x 2620/0.3 um PMOS │   (n-wells on VDD)
          │ inverter-chain drivers ◄┴── kit buffers ◄── seg_on[4:0]│
          │                                                        ▼
    CLK ─►│ hood_seq (SystemVerilog) ──► PG, TIMEOUT     VDDG ── rail metal ── VDDG_ESD ──┬────────┐
    RST_N►│   ▲ pg_raw                                    │                       rhigh   │        │
    EN ──►│   │                                           │                  N_RC ├─► inverter ─► N_G ─► 3 mm NMOS clamp
          │ hood_pgcmp: 5-T OTA + inverter ◄── TAP ◄── hood_div (5 x 68 kohm rppd, k = 3/5)
    VREF ─┴──────────┘                                                       cap_cmim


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
     - the clamp core's rail pin, joined to VDDG by the rail metal
   * - VREF
     - analog in
     - power-good reference, 0.9 x 0.6 x VDD (0.6 is the divider's drawn ratio), through 10 kohm; untrimmed
   * - CLK
     - in
     - 25 MHz clock
   * - RST_N
     - in
     - asynchronous active-low reset
   * - EN
     - in
     - asynchronous wake request: high wakes the rail, low puts it to sleep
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
     - every segment off; the rail floats on its decap and leaks down (the header's off-state leakage holds an
       unloaded rail near 0.21 V at ff_hot and 0.19 V at ss_hot); the clamp guards the rail; the macro draws
       4.67 uA at tt (section 4.1)
   * - Wake
     - EN high with RST_N high: the sequencer leaves reset two clock cycles later
     - PG low
     - S0a (trickle, at most 0.8 mA) from the first gated cycle; S0b 25 cycles later; the three main segments one
       by one, 5 cycles apart, once pg_raw has held high for 4 cycles
   * - ON
     - 5 cycles after the last main segment
     - PG high
     - every segment on; 20 mA drops at most 30 mV; pg_raw low for 8 consecutive cycles enters FAULT
   * - FAULT
     - no pg_raw within 250 cycles of S0a (10.1 us after EN), or pg_raw low for 8 cycles from S1 on
     - TIMEOUT high, PG low
     - every segment off, until EN falls or RST_N is low

4. Electrical characteristics
-----------------------------

The table below gives every row of the specification with its figure at each of the four corners: tt (typical,
1.2 V, 27 C), ss_hot (slow, 1.08 V, 105 C, worst-case passives), ss_cold (slow, 1.08 V, 0 C, worst-case passives) and
ff_hot (fast, 1.32 V, 105 C, best-case passives). A dash marks a corner the row does not name. Every figure is from
the signoff run of signoff/hood.toml named in section 15 unless the row says otherwise; cdm_core is a row of the
clamp core's own configuration (signoff/hood_esd.toml), and header_drop_block and s0a_current of the header's
(signoff/hood_header.toml), from the same CI run. In the run of signoff/hood.toml every bench simulates the clamp core
and the header as their extracted layouts (capacitance only, their fingers merged), and the divider and the
comparator (hood_div, hood_pgcmp) as their schematics with estimated wire loads; the column Source says which of
these a figure depends on.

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
     - extracted core and header
   * - tlp_peak: rail peak, 1.33 A for 100 ns
     - at most 3.0 V
     - 1.196
     - 1.353
     - 1.278
     - 1.187
     - extracted core and header
   * - cdm_core: the core alone on the decap (hood_esd.toml)
     - at most 2.8 V
     - 1.402
     - 1.651
     - 1.528
     - 1.354
     - extracted core alone
   * - wake_clamp: current into the clamp core in a wake-up, mA
     - at most 1 mA
     - 0.0172
     - 0.0099
     - 0.0129
     - 0.0405
     - extracted core and header
   * - wake_pg: EN to PG, us
     - at most 5 us
     - 3.46
     - 3.54
     - 3.66
     - 3.18
     - extracted header and core, schematic power-good
   * - wake_ramp: rail 10 to 90%, us
     - 1.5 to 3.0 us
     - 2.23
     - 2.61
     - 2.39
     - 2.28
     - extracted header and core
   * - func_tt: failed checks of wake, load and sleep
     - 0
     - 0
     - -
     - -
     - -
     - extracted header and core, schematic power-good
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
     - -3.83 to 7.28 mV
     - -
     - schematic power-good
   * - header_drop: 20 mA, every segment on
     - at most 30 mV
     - -
     - 16.80 mV
     - -
     - -
     - extracted header in the macro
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
   * - iq: enabled, unloaded, logic on kit cells
     - at most 20 uA
     - 8.85 uA
     - -
     - -
     - -
     - extracted header and core, schematic power-good, synthesised logic
   * - sleep_header: the header's share of the sleep current, uA
     - at most 8 uA
     - 0.049
     - 0.706
     - 0.0021
     - 7.14
     - extracted header
   * - clamp_leak (stretch): clamp leakage
     - at most 50 uA
     - -
     - -
     - -
     - 19.0 uA
     - extracted core
   * - model_wake: model against transistors, %
     - at most 10%
     - 0.055
     - 0.385
     - 0.092
     - 1.553
     - model against extracted header and core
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
     - 9.344, 0.318 ns
     - -
     - -
     - -
     - routed layout, extracted
   * - seq_setup_fast, seq_hold_fast: slack at the flow's fast corner
     - at least 0 ns
     - 9.739, 0.093 ns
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
     - extracted header and core, schematic power-good (section 9)

The flow's slacks are at its own slow corner (slow Liberty, 1.08 V, 125 C, maximum RC) and fast corner (fast
Liberty, 1.32 V, -40 C, minimum RC), each with a 5% derate, and are listed under tt because the flow runs once. The
design gives the header 20 mV of the row's 30 mV: its devices take 16.8 mV at ss_hot (extracted), which leaves its
metal from the VDD pin to the VDDG pin some 3 mV (section 14). Beside the rows, the benches print these figures at
each corner, from the same run of signoff/hood.toml: the table below gives them.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - wake lag_max_mv: rail less N_RC
     - 154.2
     - 120.2
     - 172.0
     - 103.3
   * - wake vng_peak_mv: clamp gate
     - 68.5
     - 1.7
     - 108.9
     - 2.0
   * - wake vstep_s1_mv: rail step at S1
     - 79.2
     - 75.4
     - 74.8
     - 90.5
   * - wake drop_load_mv: 20 mA in ON
     - 12.0
     - 16.8
     - 14.0
     - 11.4
   * - wake v_rail_en: idle rail when EN rises, mV
     - 12.4
     - 188.6
     - 0.77
     - 211.7
   * - wake iclamp_sleep_ua: clamp core's pin, peak as EN falls
     - 396
     - 173
     - 208
     - 562
   * - wake vng_sleep_mv: clamp gate, peak as EN falls
     - 1.23
     - 0.99
     - 0.75
     - 2.11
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
(v_rail_en), so the ramp there is timed from EN.

4.1. Quiescent and sleep current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The iq bench (benches/iq/run.tcl) wakes the macro and measures it enabled and unloaded in ON, in two halves run side
by side and added: the analog core woken by the sequencer in d_cosim (iq_core_ua), and the synthesised sequencer on
the kit's cells, woken alone and loaded by the core's input buffers (iq_logic_ua). The sleep bench
(benches/sleep.sp) holds the whole macro asleep, EN low and RST_N high with the clock running, its logic synthesised
on the kit's cells, and the rail held at 0 V by a source that takes the header's off-state current. Both use the
extracted header and core and the power-good block's schematic. The table below gives their figures in uA: the sleep
figures and iq at tt are from the CI run of section 15, and iq at the other corners from
`signoff sim signoff/hood.toml iq --corner ff_hot,ss_hot,ss_cold`, outside CI, at commit c5db07e, whose circuits
and iq bench this tree keeps.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure, uA
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - iq_ua: enabled, unloaded, in ON (row iq at tt)
     - 8.854
     - 7.44
     - 6.76
     - 35.2
   * - iq_core_ua: analog core
     - 6.600
     - 5.44
     - 4.79
     - 30.6
   * - iq_logic_ua: sequencer on kit cells
     - 2.254
     - 2.00
     - 1.96
     - 4.57
   * - sleep_ua: whole macro asleep
     - 4.668
     - 4.585
     - 3.725
     - 14.98
   * - sleep_logic_ua: sequencer on kit cells
     - 2.238
     - 1.986
     - 1.951
     - 4.305
   * - sleep_core_ua: analog core, header included
     - 2.430
     - 2.599
     - 1.774
     - 10.68
   * - sleep_header_ua: header into the rail (row sleep_header)
     - 0.049
     - 0.706
     - 0.0021
     - 7.136

The iq row names tt alone, where the macro draws 8.85 uA against 20 uA. At ff_hot it draws 35.2 uA, over those
20 uA, which the specification does not apply there; the clamp's own 19 uA of leakage (clamp_leak) is most of it.

The header's share of the sleep current meets its row, at most 8 uA, at every corner: 7.14 uA at ff_hot. The whole
sleep figure has goals of 0.5 uA at tt and 10 uA at ff_hot, which are not rows of the specification, and it does not
meet them: 4.67 uA at tt and 14.98 uA at ff_hot. The comparator and its bias (about 2.4 uA at tt) and the
free-running side of the logic (2.24 uA at tt) draw while the lane sleeps, since neither is put to sleep yet.

5. The current-bounded wake-up
-------------------------------

A normal wake-up looks like an ESD edge to the clamp's detector, and the detector is least able to hold the clamp off
while the rail is low, where the ramp is steepest and the trigger inverter is subthreshold. The ramp therefore starts
on S0a alone, whose rppd ballast passes at most 0.8 mA into a grounded rail at every corner (row s0a_current on the
extracted header: 0.46 to 0.71 mA); should the clamp turn on, the rail falls, the detector's lag reverses and the
inverter pulls the clamp's gate back, so the clamp can divert at most what S0a supplies. S0b joins 25 cycles (1 us)
later, once the rail is past about 0.5 V, and the main segments wait until pg_raw has held for 4 cycles, so a shorted
or loaded rail never meets the 7.86 mm of main header. Each main segment turns on through a weak 2/2 um pull-down of
its gate, a 72 ns edge at tt (the model bench's fit), so the rail steps by 75 to 91 mV at S1 over the four corners
(vstep_s1_mv). A 90 um last stage turns a segment off within about a nanosecond, 0.30 ns to the start of the edge
and 0.34 ns for it at tt (the same fit), so that a fault takes the header off the rail at once.

The curves below are the wake bench at tt (wake.png, drawn by `make plots` on the extracted header and core): the
rail, EN and PG above, and the current into the clamp core's pin VDDG_ESD below. The row wake_clamp takes the peak
of that current from EN to the load. During the ramp it is the detector's charging current and the displacement
current of the core's capacitance, a few uA, with steps as S0b and the main segments switch; its peak, 17.2 uA at
tt, comes some 20 ns after S1 turns on (the CI run). At sleep (7.5 us) the header's fast turn-off lifts its gates in
a fraction of a nanosecond, and their overlap capacitance kicks the rail 7 to 12 mV over the supply, where it then
floats on the decap and leaks down (the wake runs' waves). The clamp core's pin carries that edge as displacement
current, for about 0.1 ns: 173 to 562 uA over the corners, 396 uA at tt and the most at ff_hot (iclamp_sleep_ua),
while the clamp's gate peaks at only 0.75 to 2.1 mV (vng_sleep_mv), so the clamp stays off. No row measures the
sleep edge, since wake_clamp ends at the load; it is given here as a figure. A slower turn-off would cut it, at the
cost of the fault's response.

.. image:: wake.png
   :alt: Sequenced wake-up at tt: rail, EN and PG, and the current into the clamp core

6. The clamp under stress
-------------------------

In both stress benches the lane is unpowered, the sequencer is in reset and VDD floats on 10 pF, so the pulse finds
no path through an ideal supply. The CDM-like pulse is 100 V through 50 ohm (2 A), 200 ps rise, 5 ns; the TLP-like
pulse is 1.33 A with a 10 ns rise for 100 ns. The curves below (cdm.png, tlp.png) are these benches at tt and at
ss_hot, the worst corner, drawn by `make plots` on the extracted clamp core and header. The detector holds N_G up
with the rail for the whole pulse, and the clamp carries 1.97 A (CDM) and 1.31 A (TLP) with its gate near its drain,
at 1.4 to 1.65 V.

.. image:: cdm.png
   :alt: Decap voltage and clamp current under the 2 A CDM-like pulse, tt and ss_hot

.. image:: tlp.png
   :alt: Rail voltage and clamp current under the 1.33 A TLP-like pulse, tt and ss_hot

The clamp core alone on the bench decap, with no other block of the macro, is row cdm_core of the core's own
configuration, signoff/hood_esd.toml, which its signoff run judges at the four corners: the row's reason records
that the core is unpowered under the pulse, so the bench has no supply node and a corner sets process, passives and
temperature. The core alone gives the same peaks as the macro, within 0.2 mV: 1.402 V at tt, 1.651 V at ss_hot,
1.528 V at ss_cold and 1.354 V at ff_hot.

7. Power-good comparator
------------------------

The comparator trips when the divided rail crosses VREF. Its offset is untrimmed, and the row holds the trip to
within 27 mV of 0.9 VDD over 40 mismatch samples at ss_cold, the corner with the least headroom. The histogram below
(trip.png) is from those samples, drawn by `make plots` from its own run of the trip bench; the same seeds give the
same samples as the signoff run of section 15. Over the 40 samples the trip error runs from -3.83 to +7.28 mV, with
a mean of 1.70 mV and a standard deviation of 2.60 mV, so the worst sample keeps 19.7 mV of the 27 mV window.
Without mismatch the error is 2.56 mV at tt. The comparator's delay on the slow ramp of the trip bench is 118 to
128 ns at ss_cold; on the wake-up's slope at the trip it is 95 ns (ff_hot) to 129 ns (ss_hot), from the model
bench's run of the comparator. The trip bench holds the divider and the comparator alone, as their schematics.

.. image:: trip.png
   :alt: Histogram of the power-good trip error over 40 mismatch samples at ss_cold

8. Detector time constant and lag window
----------------------------------------

The detector's rhigh and the ballasts' rppd move apart over the corners against a fixed decap, so the detector does
not track the ramp, and HOOD claims no tracking: the lag of N_RC behind the rail is budgeted at each corner instead.
The table below gives, at each corner, the detector's time constant from the model bench's block run of hood_rcdet,
the trigger inverter's switching point, the largest lag during the wake-up and the clamp gate's peak in it, from
the wake runs. The time constant is the fit τ_d = τ_0 + τ_1·V of the detector's lag on a 0.6 V/us ramp of the
extracted core, which grows with the rail as the inverter's input capacitance does. The lag window is the PMOS's
threshold less the largest lag: the trigger inverter stays subthreshold while it is positive, and the design's budget
asks 0.2 V of it at every corner.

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
   * - largest lag in the wake-up, mV
     - 154
     - 120
     - 172
     - 103
   * - lag window: threshold less largest lag, mV
     - 291
     - 327
     - 402
     - 198
   * - clamp gate's peak in the wake-up, mV
     - 68.5
     - 1.7
     - 108.9
     - 2.0
   * - current into the clamp core, peak in the wake-up, mA
     - 0.0172
     - 0.0099
     - 0.0129
     - 0.0405

From ff_hot to ss_cold the time constant spans 0.60 to 1.40 times its typical value, against the ballasts' ±10%:
2.3 : 1, as the design review foresaw. ff_hot binds, with the shortest detector but the lowest PMOS threshold, and its
window, 198 mV, is 2 mV short of the budget's 0.2 V; the budget is no row of the specification, and there the clamp's
gate peaks at only 2.0 mV. ss_cold lifts N_G the most, to 109 mV, where the clamp, at 0 C with its highest threshold,
still draws next to nothing: the current into the core's pin is about 3 uA at the gate's peak, and its largest,
13 uA, comes at S1's step (the wake run's wave).

9. Mode changes
---------------

Each mode change of the whole macro runs at tt with the sequencer acting, as a row of signoff/hood.toml that counts
its failed checks, on the extracted header and core. The table below gives each case's figures; every row has 0
failures.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Row
     - Case
     - Figures
   * - mode_short
     - rail shorted by 0.1 ohm from before EN
     - TIMEOUT 10.10 us after EN; supply 1.57 mA (averaged over 10 ns) against the trickle's 1.68 mA bound,
       2.10 mA raw peak; S1 to S3 never on
   * - mode_load_ramp
     - 20 mA load from mid-ramp
     - rail held at 87 mV, S1 never on, TIMEOUT at 10.10 us; clamp core 0.010 mA
   * - mode_overload
     - 200 mA in ON
     - rail 1.0607 V, 19.4 mV under 0.9 VDD, inside the trip window; FAULT 462 ns after the load (370 ns after
       pg_raw falls); header 212 mA at peak, over 0.1 A for 459 ns, 90 nC
   * - mode_short_on
     - 0.1 ohm short in ON
     - FAULT 382 ns after the short (354 ns after pg_raw falls); header 5.07 A at peak for about 2 ps, as the
       bench's ideal switch closes, then at most 1.06 A (the wave from a rerun of the deck outside CI, design
       notes, section 9); over 0.1 A for 379 ns, 234 nC
   * - mode_rewake
     - EN low in mid-ramp, high again 1 us later
     - rail 0.757 V at the second EN; PG 2.72 us after it; clamp core 0.016 mA
   * - mode_powerup
     - VDD from 0 in 1 us and in 20 ns, RST_N and EN low
     - rail 6.5 and 6.5 mV; logic outputs under 0.19 and 0.31 V while VDD rises; header gates trail VDD by 175
       and 269 mV; clamp core 1.1 and 82 uA at peak

A 200 mA overload in ON leaves the rail 19.4 mV under 0.9 VDD at tt, inside the specification's 27 mV trip window,
so whether the macro faults depends on the comparator's offset: at tt it faults. The bench takes either outcome
inside the window as right, and no row asks for an over-current trip.

10. Crossings
-------------

Each block's shortest bench was run once at the six crossings of the specification's ranges by `make crossings`,
outside CI, with the clamp core and the header as their extracted layouts and the power-good block as its schematic;
doc/crossings.rst holds every figure. The crossings are: slow devices at 1.08 V and 0 C with worst-case passives
(x_ss_cold_lo); fast devices at 1.08 V and 105 C with best-case passives (x_ff_hot_lo); fast devices with worst-case
passives at 1.32 V, 105 C and 0 C (x_ff_wcs_hot, x_ff_wcs_cold); slow devices with best-case passives at 1.08 V,
105 C and 0 C (x_ss_bcs_hot, x_ss_bcs_cold). The table below gives the worst of each row over them; every row was met
at every crossing.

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
     - 0.044 mA
     - x_ff_wcs_hot
   * - wake_pg
     - at most 5 us
     - 3.66 us
     - x_ss_cold_lo
   * - wake_ramp
     - 1.5 to 3.0 us
     - 2.10 to 2.64 us
     - x_ss_bcs_cold to x_ff_wcs_hot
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

The largest detector lag of any wake-up, 222 mV, is at x_ff_wcs_cold, where the clamp's gate peaks at 77 mV; the
gate's highest peak, 109 mV, is at x_ss_cold_lo.

11. Real-number model
---------------------

model/hood_rnm.sv is a real-number SystemVerilog model of the analog core, with hood_core's ports as real-valued
nets and two more inputs for the bench's load on the rail, which real nets can't carry as a current. It reads like
its equations: the rail charges the decap, behind its ESR, through each segment's conductance (the trickle's
ballast and switch, a main segment's on-resistance and saturation), less the divider's, the clamp core's and the
load's currents; the header's off-state leakage sets the idle rail; the detector is a first-order lag whose time
constant rises with the rail; the trigger inverter and the clamp are EKV transistors, and the clamp gate's node has
its own capacitance, coupled to the rail and to the detector; the comparator trips at the divider's ratio times the
rail, less its offset, after its delay. The model takes its power-good timing through the same sequencer RTL.

Its parameters come from block runs that the command bench model (benches/model/run.tcl) makes at the same corner
on the same netlists as every other bench. The extracted header runs with one segment on and the others held off (S0a
and S0b for the ballasts, S1 for a main segment's on-current and edges) and with every segment off, for its leakage
and the rail's capacitance; each trickle segment's current is taken less the every-segment-off current at the same
rail voltage, so the leakage of the segments held off beside it is counted once. The extracted clamp core runs with
its terminals forced and on a ramp, and the divider and the comparator on a slow ramp and at the rail's slope at the
trip. The bench then runs the model in Icarus and the whole macro's wake-up on transistors, and holds the model's
wake-up time, EN to pg_raw's first rise, to the transistors'. The table below gives the model's figures beside the
transistors' at each corner (model / transistors), from the signoff run of section 15.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (model / transistors)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - EN to pg_raw's first rise, us
     - 2.648 / 2.649
     - 2.742 / 2.752
     - 2.864 / 2.867
     - 2.360 / 2.397
   * - its error (model_wake), %
     - 0.055
     - 0.385
     - 0.092
     - 1.553
   * - rail 10 to 90%, us
     - 2.229 / 2.228
     - 2.603 / 2.612
     - 2.392 / 2.391
     - 2.246 / 2.282
   * - EN to PG, us
     - 3.458 / 3.459
     - 3.538 / 3.539
     - 3.658 / 3.659
     - 3.178 / 3.179
   * - current into the clamp core, peak, mA
     - 0.0122 / 0.0172
     - 0.0082 / 0.0099
     - 0.0104 / 0.0129
     - 0.0354 / 0.0405
   * - largest detector lag, mV
     - 150 / 154
     - 116 / 120
     - 168 / 172
     - 92 / 103
   * - clamp gate's peak, mV
     - 75.1 / 68.5
     - 1.6 / 1.7
     - 119.8 / 108.9
     - 1.4 / 2.0
   * - rail step at S1, mV
     - 79.2 / 79.2
     - 74.7 / 75.4
     - 74.9 / 74.8
     - 86.8 / 90.5
   * - drop at 20 mA in ON, mV
     - 12.07 / 12.05
     - 16.97 / 16.83
     - 14.05 / 13.98
     - 11.41 / 11.41
   * - idle rail when EN rises, mV
     - 12.7 / 12.4
     - 196.4 / 188.6
     - 0.72 / 0.77
     - 269 / 212

The fit of each ballast is within 0.12% at every corner. ff_hot has the largest error, 1.55%: there the idle rail is
the balance of two exponential leakages, the header's and the clamp's, and the model's stands at 269 mV against
212 mV on transistors, so its wake-up runs 37 ns ahead. The bench takes 55 to 68 s a corner, most of it the
transistors' wake-up.

The compared time is EN to pg_raw, not EN to PG, since EN to PG adds the sequencer's fixed counts, which would agree
whatever the analog parameters. The model does not hold where the rail goes below VSS: it has no junction to VSS, so
an ideal current load left on with every segment off drives its rail negative.

12. Sequencer
-------------

The sequencer (rtl/hood_seq.sv) takes EN, RST_N and pg_raw through two-flop synchronisers on the free-running clock;
EN low or RST_N low clears every output at once, with no clock edge, and the clear is released through the
synchroniser. Its state, filter and output flops sit behind the kit's clock gate, which shuts in ON while pg_raw is
high and opens on the first low sample, so the logic draws 2.25 uA idle in ON (iq, tt). Asleep it draws 2.24 uA at
tt (sleep), since the synchronisers still run on the free-running clock.

Two command benches of signoff/hood.toml judge it once, at tt. seqtb runs a self-checking SystemVerilog bench
(tb/hood_seq_tb.sv) around the RTL and the real-number model of section 11, and a reset test (tb/hood_seq_reset_tb.sv)
of the synthesised netlist on the kit's cell models in Icarus. flow runs the sequencer through the kit's stock
OpenROAD flow (flow/hood_seq_flow.tcl) with the slow and fast corners and a 5% derate, routed, and times the routed
layout with its extracted parasitics, one corner a session. The table below gives their figures.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - seqtb failures: 17 cases, 6 on the model and 11 with pg_raw driven
     - 0
     - 0 (seq_bench)
   * - seqtb unknown_outputs: 4 reset runs, 1392 checks (28 outputs unknown at power-up, as expected)
     - 0
     - 0 (seq_reset)
   * - flow route_violations
     - 0
     - 0 (seq_route)
   * - flow setup and hold slack, slow corner, ns
     - 9.344 and 0.318
     - at least 0
   * - flow setup and hold slack, fast corner, ns
     - 9.739 and 0.093
     - at least 0
   * - layout: die, cells (fill aside)
     - 113.5 x 113.5 um, 185 cells: 25 flops, 1 clock gate, 14 clock buffers
     - -

The setup slack is that of the 10 ns bound on the asynchronous inputs' paths to their synchronisers; the worst
clocked path has 18.8 ns. The hold slack at the fast corner is the outputs' hold against their registers. The clock
gate's enable is timed by the kit cell's own setup and hold arcs, and the falling-edge synchroniser on the inverted
clock. The flow's LEF, GDS and database stay in the build folder (build/flow by `make flow`); the flow's own LVS is
not run, since it fails as installed.

The bench's cases are these; each names what it checks when it fails:

- wake_load_sleep: a wake-up on the model from an empty rail, 20 mA in ON, and EN low: S0a at EN, S0b 25 cycles on,
  S1 only on the 4th high sample of pg_raw, steps 5 cycles apart, PG, and every output off at once when EN falls.
- en_after_idle: EN after 10 us idle, at four phases of the clock: S0a within 3 cycles.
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
- chatter_model, chatter_runs, chatter_random: pg_raw chattering around the trip, from the model and driven
  directly: S1 only after 4 consecutive high samples, FAULT only after 8 consecutive low ones.
- At every check of every case, no output is unknown.

13. Layout
----------

Both blocks are drawn in Magic with the kit's device generators, extracted with their capacitance, and signed off
by their own configurations in the CI run of section 15: zero DRC errors and an LVS match against their
schematics. The project's own rule script gives no wide-metal spacing error on either, and LU.b at worst 5.1 um on
the core and 7.7 um on the header, against 20 um (`make rules`). The pictures below are drawn by KLayout from the GDS
(`make layout-png`).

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
its left, its ballasts in a row beneath (signoff/hood_header.toml: 37 devices and 8 ports match). The main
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

14. Limits of these figures
---------------------------

Five limits apply to the figures in this datasheet.

- ngspice models only active-MOS conduction, with no snapback or breakdown. The stress figures hold only while the
  clamp carries the pulse as an ordinary MOSFET; what the rail does if a junction breaks down or a parasitic bipolar
  snaps back is not simulated. The peaks, 1.4 to 1.65 V, stay well under the sg13_lv devices' breakdown, but that
  margin is not shown by a simulation.
- The stress voltages lie beyond the range over which the sg13_lv models are fitted. Under the pulses the clamp and
  the trigger see up to 1.65 V at 2 A, past the 1.2 V nominal supply and the currents the models were fitted to.
- Extraction adds no metal resistance. The extracted blocks carry their capacitance only, and their metal is
  estimated by hand from the drawn layouts with the kit's sheet and cut values (design notes, sections 6 and 9). The
  core's rail and ground metal, about 77 mohm, adds some 0.15 V at 2 A (0.29 V with the kit's high values), which
  would put the worst decap peak near 1.94 V against 2.8 V. The header's, VDD pin to VDDG pin, is about 30 mohm
  typical and 52 mohm with the kit's high values (38 and 67 mohm at 105 C), which adds 0.76 to 1.35 mV at 20 mA and
  105 C: the header would drop 17.6 to 18.2 mV at ss_hot, inside the 20 mV it is given.
- The kit gives only DC current densities (11 years at 105 C) and none for a pulse. A rail short in ON passes the
  header's current until FAULT, 234 nC over 379 ns in mode_short_on, whose 5.07 A peak lasts about 2 ps as the bench's
  ideal switch closes, and then at most 1.06 A. At the 2 A that the design notes take for that current, the header's
  TopMetal1 straps reach up to 18.1 mA/um and its TopMetal2 plates 31 mA/um, over the kit's DC figures of 15 and 16
  mA/um; at the 20 mA load every piece is under about 1% of its figure. The straps are kept as drawn.
- Every offset is untrimmed. The comparator's trip, VREF's divider ratio and the detector's thresholds are as drawn;
  the trip's spread is the mismatch run of section 7.

15. Runs
--------

Every figure above names its source: the model, a schematic, or an extracted layout (in the runs of signoff/hood.toml,
the clamp core and the header extracted and the power-good block as its schematic with estimated wire loads). They
come from these runs:

- CI on a clean clone at commit a95da79 (`bash .ci/run`, empty HOME). `make test` runs the project's rule script and
  `signoff run` on the three configurations side by side.

  - signoff/hood.toml: every row of section 4 but cdm_core, header_drop_block and s0a_current, the figures beside
    them, iq at tt and the sleep figures at every corner (section 4.1), the wake-up of section 5, the
    detector's figures of section 8, the mode changes of section 9, the model's figures of section 11 and the
    sequencer's of section 12. Verdict SIGNOFF PASS hood: 25 of 25 rows met, the stretch row clamp_leak met, 2 of 2
    faults caught.
  - signoff/hood_esd.toml: cdm_core at the four corners (section 6), and the core's DRC and LVS (section 13). Verdict
    SIGNOFF PASS hood_esd, 1 of 1 fault caught.
  - signoff/hood_header.toml: header_drop_block and s0a_current, and the header's DRC and LVS (section 13). Verdict
    SIGNOFF PASS hood_header, 2 of 2 faults caught.
  - `make rules`: LU.b and wide-metal spacing of both drawn blocks (section 13).

  signoff/pending lists what is not built yet: the power-good block and the whole macro are not drawn, so the rows
  that would judge them on their own layouts, pg_trip_block and cdm_macro, are not run.

- The planted faults of that run, each a patch that signoff's fault check applies to a copy of the project; a fault
  in the drawn header patches its layout script and its schematic together, and its build redraws and re-extracts
  it. Every one was caught:

  - header_well_on_rail (hood.toml): the main segments' n-well tied to the gated rail; mode_short counts 4 failures.
  - seq_loss_filter_short (hood.toml): the sequencer's loss filter faults on the 7th low sample; seq_bench counts
    12 failures.
  - clamp_row_off_gate_bus (hood_esd.toml): one row of clamp fingers left off the gate bus; LVS fails.
  - header_gate_off_driver (hood_header.toml): one main segment's gate spine stopped short of its driver; LVS fails.
  - trickle_ballast_half (hood_header.toml): S0a's ballast drawn at half its length; s0a_current reads 0.85 to
    1.34 mA, over 0.8 mA at every corner.

- `signoff sim signoff/hood.toml iq --corner ff_hot,ss_hot,ss_cold`, outside CI, at commit c5db07e, whose circuits
  and iq bench this tree keeps: iq at the other corners (section 4.1).
- `make crossings`, outside CI: section 10 (doc/crossings.rst names its run).
- `make header-l`, outside CI: the channel-length table of section 13.
- `make plots`, outside CI: the curves of sections 5 to 7 from its own runs of the wake, cdm, tlp and trip benches by
  `signoff sim` at tt, ss_hot and ss_cold; wake, cdm and tlp on the extracted header and core, trip on the
  power-good block's schematic, which this tree keeps. It installs gnuplot from Debian when it is missing.
- `make layout-png`: the layout pictures of section 13.
- `signoff sim signoff/hood.toml trip --corner tt --samples 0`: the trip error without mismatch at tt.
- The design notes, sections 6 and 9: the hand estimates of the drawn blocks' metal in section 14.
