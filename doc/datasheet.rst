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

The macro holds the header (hood_seg_trickle, three hood_seg), the clamp core (hood_esd: detector hood_rcdet,
inverter hood_inv, clamp hood_clamp), the power-good divider and comparator (hood_div, hood_pgcmp) and the sequencer
(rtl/hood_seq.sv), as the block diagram below shows.

::

    VDD ──┬────────────────────────┬──────────────────────────────┐
          │ S0a, S0b: PMOS + rppd   │ S1..S3: 3 x 1360 um PMOS     │   (n-wells on VDD)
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
     - every segment off; the rail floats on its decap and leaks down (at ff_hot the header's off-state leakage
       holds an unloaded rail near 0.75 V); the clamp guards the rail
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
the signoff run of signoff/hood.toml named in section 15 unless the row says otherwise. In that run the clamp core is
its extracted layout (capacitance only, its fingers merged) and every other block is its schematic with estimated
wire loads; the column Source says which of these a figure depends on.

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
     - extracted core
   * - tlp_peak: rail peak, 1.33 A for 100 ns
     - at most 3.0 V
     - 1.196
     - 1.353
     - 1.278
     - 1.187
     - extracted core
   * - cdm_core: the core alone on the decap (hood_esd.toml)
     - at most 2.8 V
     - 1.402
     - 1.651
     - 1.528
     - 1.354
     - extracted core; `make cdm-core` (pending, section 6)
   * - wake_clamp: clamp current in a wake-up, mA
     - at most 1 mA
     - 0.0153
     - 0.0092
     - 0.0121
     - 0.0387
     - extracted core
   * - wake_pg: EN to PG, us
     - at most 5 us
     - 3.42
     - 3.62
     - 3.66
     - 2.70
     - schematic
   * - wake_ramp: rail 10 to 90%, us
     - 1.5 to 3.0 us
     - 2.25
     - 2.66
     - 2.39
     - 1.78
     - schematic
   * - func_tt: failed checks of wake, load and sleep
     - 0
     - 0
     - -
     - -
     - -
     - schematic
   * - func: the same at every corner
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - pg_trip: trip less 0.9 VDD, 40 mismatch samples
     - -27 to 27 mV
     - -
     - -
     - -3.83 to 7.28 mV
     - -
     - schematic
   * - header_drop: 20 mA, every segment on
     - at most 30 mV
     - -
     - 14.5 mV
     - -
     - -
     - schematic
   * - iq: enabled, unloaded, logic on kit cells
     - at most 20 uA
     - 8.70 uA
     - -
     - -
     - -
     - schematic, synthesised logic
   * - clamp_leak (stretch): clamp leakage
     - at most 50 uA
     - -
     - -
     - -
     - 19.0 uA
     - extracted core
   * - model_wake: model against transistors, %
     - at most 10%
     - 0.085
     - 0.381
     - 0.074
     - 0.765
     - model against schematic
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
     - schematic (section 9)

The flow's slacks are at its own slow corner (slow Liberty, 1.08 V, 125 C, maximum RC) and fast corner (fast
Liberty, 1.32 V, -40 C, minimum RC), each with a 5% derate, and are listed under tt because the flow runs once. The
sequencer's logic draws 2.25 uA of the 8.70 uA Iq. Beside the rows, the benches print these figures at each corner,
from the same run: the table below gives them.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - wake lag_max_mv: rail less N_RC
     - 151.5
     - 126.8
     - 172.2
     - 101.4
   * - wake vng_peak_mv: clamp gate
     - 54.3
     - 4.9
     - 109.1
     - 1.2
   * - wake vstep_s1_mv: rail step at S1
     - 80.9
     - 72.8
     - 74.3
     - 87.6
   * - wake drop_load_mv: 20 mA in ON
     - 10.1
     - 14.5
     - 13.3
     - 7.9
   * - cdm vdd_peak_v: floating VDD
     - 1.156
     - 1.406
     - 1.190
     - 1.243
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


5. The current-bounded wake-up
-------------------------------

A normal wake-up looks like an ESD edge to the clamp's detector, and the detector is least able to hold the clamp off
while the rail is low, where the ramp is steepest and the trigger inverter is subthreshold. The ramp therefore starts
on S0a alone, whose rppd ballast passes at most 0.8 mA into a grounded rail at every corner; should the clamp turn
on, the rail falls, the detector's lag reverses and the inverter pulls the clamp's gate back, so the clamp can divert
at most what S0a supplies. S0b joins 25 cycles (1 us) later, once the rail is past about 0.5 V, and the main
segments wait until pg_raw has held for 4 cycles, so a shorted or loaded rail never meets the 4 mm of main header.

The curves below are the wake bench at tt (wake.png): the rail, EN and PG above, and the current into the clamp
core's pin VDDG_ESD below. That current is mostly the detector's charging current, a few uA during the ramp. The
spikes of up to 60 uA at the segments' switching (3.2 us) and at sleep (7.5 us) last a few nanoseconds and are the
displacement current of the core's capacitance as the rail twitches by tens of microvolts; the clamp's gate stays
under 3 uV there.

.. image:: wake.png
   :alt: Sequenced wake-up at tt: rail, EN and PG, and the current into the clamp core

6. The clamp under stress
-------------------------

In both stress benches the lane is unpowered, the sequencer is in reset and VDD floats on 10 pF, so the pulse finds
no path through an ideal supply. The CDM-like pulse is 100 V through 50 ohm (2 A), 200 ps rise, 5 ns; the TLP-like
pulse is 1.33 A with a 10 ns rise for 100 ns. The curves below (cdm.png, tlp.png) are these benches at tt and at
ss_hot, the worst corner, on the extracted clamp core. The detector holds N_G up with the rail for the whole pulse,
and the clamp carries 1.97 A (CDM) and 1.31 A (TLP) with its gate near its drain, at 1.4 to 1.65 V.

.. image:: cdm.png
   :alt: Decap voltage and clamp current under the 2 A CDM-like pulse, tt and ss_hot

.. image:: tlp.png
   :alt: Rail voltage and clamp current under the 1.33 A TLP-like pulse, tt and ss_hot

The clamp core alone on the bench decap, with no other block of the macro (row cdm_core of the core's own
configuration, signoff/hood_esd.toml), gives the same peaks as the macro: 1.402 V at tt, 1.651 V at ss_hot, 1.528 V at ss_cold and 1.354 V at ff_hot. Its locked row does not yet
carry the reason that signoff asks of a deck with no supply, so signoff run reports it as an error and the row stands
in signoff/pending; `make cdm-core`, which CI runs, judges it at each corner on its own.

7. Power-good comparator
------------------------

The comparator trips when the divided rail crosses VREF. Its offset is untrimmed, and the row holds the trip to
within 27 mV of 0.9 VDD over 40 mismatch samples at ss_cold, the corner with the least headroom. The histogram below
(trip.png) is from those samples, drawn by `make plots` from its own run of the trip bench; the same seeds give the
same samples as the signoff run of section 15. Over the 40 samples the trip error runs from -3.83 to +7.28 mV, with
a mean of 1.70 mV and a standard deviation of 2.60 mV, so the worst sample keeps 19.7 mV of the 27 mV window.
Without mismatch the error is 2.56 mV at tt. The comparator's delay on the slow ramp of the trip bench is 118 to
128 ns at ss_cold; on the wake-up's slope at the trip it is 94 ns (ff_hot) to 129 ns (ss_hot), from the model
bench's run of the comparator.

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
     - 225
     - 253
     - 314
     - 137
   * - detector time constant at the corner's supply, ns
     - 263
     - 286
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
     - 151
     - 127
     - 172
     - 101
   * - lag window: threshold less largest lag, mV
     - 294
     - 320
     - 402
     - 200
   * - clamp gate's peak in the wake-up, mV
     - 54.3
     - 4.9
     - 109.1
     - 1.2
   * - clamp's peak current in the wake-up, mA
     - 0.0153
     - 0.0092
     - 0.0121
     - 0.0387

From ff_hot to ss_cold the time constant spans 0.60 to 1.40 times its typical value, against the ballasts' ±10%:
2.3 : 1, as the design review foresaw. ff_hot binds, with the shortest detector but the lowest PMOS threshold; ss_cold
lifts N_G the most, to 109 mV, where the clamp, at 0 C with its highest threshold, still draws only 12 uA.

9. Mode changes
---------------

Each mode change of the whole macro runs at tt with the sequencer acting, as a row of signoff/hood.toml that counts
its failed checks. The table below gives each case's figures; every row has 0 failures.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Row
     - Case
     - Figures
   * - mode_short
     - rail shorted by 0.1 ohm from before EN
     - TIMEOUT 10.10 us after EN; supply 1.56 mA (averaged over 10 ns) against the trickle's 1.68 mA bound;
       S1 to S3 never on
   * - mode_load_ramp
     - 20 mA load from mid-ramp
     - rail held at 87 mV, S1 never on, TIMEOUT at 10.10 us; clamp 0.008 mA
   * - mode_overload
     - 200 mA in ON
     - rail 1.0809 V, inside the trip window; FAULT 701 ns after the load (367 ns after pg_raw falls); header
       203 mA for 699 ns
   * - mode_short_on
     - 0.1 ohm short in ON
     - FAULT 381 ns after the short (354 ns after pg_raw falls); header 2.0 A peak for 379 ns, 298 nC
   * - mode_rewake
     - EN low in mid-ramp, high again 1 us later
     - rail 0.77 V at the second EN; PG 2.68 us after it; clamp 0.015 mA
   * - mode_powerup
     - VDD from 0 in 1 us and in 20 ns, RST_N and EN low
     - rail 3.2 and 2.8 mV; logic outputs under 0.19 and 0.30 V while VDD rises; header gates trail VDD by 228 and 351 mV

A 200 mA overload in ON leaves the rail 0.9 mV above 0.9 VDD at tt, so whether the macro faults depends on the
comparator's offset; the bench takes either outcome inside the specification's 27 mV trip window as right, and no
row asks for an over-current trip.

10. Crossings
-------------

Each block's shortest bench was run once at the six crossings of the specification's ranges by `make crossings`,
outside CI; doc/crossings.rst holds every figure. The crossings are: slow devices at 1.08 V and 0 C with worst-case
passives (x_ss_cold_lo); fast devices at 1.08 V and 105 C with best-case passives (x_ff_hot_lo); fast devices with
worst-case passives at 1.32 V, 105 C and 0 C (x_ff_wcs_hot, x_ff_wcs_cold); slow devices with best-case passives at
1.08 V, 105 C and 0 C (x_ss_bcs_hot, x_ss_bcs_cold). The table below gives the worst of each row over them; every row
was met at every crossing.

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
     - 0.043 mA
     - x_ff_wcs_hot
   * - wake_pg
     - at most 5 us
     - 3.66 us
     - x_ss_cold_lo
   * - wake_ramp
     - 1.5 to 3.0 us
     - 1.74 to 2.45 us
     - x_ff_hot_lo to x_ff_wcs_cold
   * - func
     - 0 failures
     - 0 at every crossing
     -
   * - header_drop
     - at most 30 mV
     - 14.5 mV
     - x_ss_bcs_hot
   * - clamp_leak (stretch)
     - at most 50 uA
     - 19.3 uA
     - x_ff_wcs_hot

The largest detector lag of any wake-up, 207 mV, is at x_ff_wcs_cold, where the rail starts near 0 V; the clamp's gate
then peaks at 14 mV.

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
on the same netlists as every other bench: the trickle cell and a main segment against rail voltage, the extracted
clamp core with its terminals forced and on a ramp, the divider and the comparator on a slow ramp and at the rail's
slope at the trip. The bench then runs the model in Icarus and the whole macro's wake-up on transistors, and holds
the model's wake-up time, EN to pg_raw's first rise, to the transistors'. The table below gives the model's figures
beside the transistors' at each corner (model / transistors), from the signoff run of section 15.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (model / transistors)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - EN to pg_raw's first rise, us
     - 2.624 / 2.627
     - 2.790 / 2.800
     - 2.859 / 2.861
     - 1.885 / 1.899
   * - its error (model_wake), %
     - 0.085
     - 0.381
     - 0.074
     - 0.765
   * - rail 10 to 90%, us
     - 2.255 / 2.253
     - 2.651 / 2.660
     - 2.387 / 2.387
     - 1.771 / 1.785
   * - EN to PG, us
     - 3.418 / 3.419
     - 3.578 / 3.619
     - 3.658 / 3.659
     - 2.698 / 2.699
   * - clamp's peak current, mA
     - 0.0132 / 0.0153
     - 0.0086 / 0.0092
     - 0.0102 / 0.0121
     - 0.0372 / 0.0387
   * - largest detector lag, mV
     - 147 / 151
     - 123 / 127
     - 168 / 172
     - 92 / 101
   * - clamp gate's peak, mV
     - 58.0 / 54.3
     - 4.5 / 4.9
     - 119.9 / 109.1
     - 1.0 / 1.2
   * - idle rail when EN rises, mV
     - 39.7 / 38.2
     - 143.5 / 135.3
     - 0.75 / 0.75
     - 764 / 753

At ss_hot EN to PG differs by one clock cycle, 40 ns: pg_raw's first rise falls close to a sampling edge of the
sequencer, so the model's earlier rise, by 11 ns, is sampled one cycle sooner. The bench takes 73 to 87 s a corner,
most of it the transistors' wake-up.

The compared time is EN to pg_raw, not EN to PG, since EN to PG adds the sequencer's fixed counts, which would agree
whatever the analog parameters. The planted fault trickle_ballast_half draws S0a's ballast at half its length: the
compared time then falls alike in the model and on transistors, from 2.624 to 2.020 us and from 2.627 to 2.021 us
at tt, and from 1.885 to 1.455 us and 1.899 to 1.466 us at ff_hot, where the ramp, 1.36 us, fails wake_ramp (model
bench and wake bench on the patched copy by signoff sim; signoff run's fault check). The model does not hold where the
rail goes below VSS: it has no junction to VSS, so an ideal current load left on with every segment off drives its
rail negative.

12. Sequencer
-------------

The sequencer (rtl/hood_seq.sv) takes EN, RST_N and pg_raw through two-flop synchronisers on the free-running clock;
EN low or RST_N low clears every output at once, with no clock edge, and the clear is released through the
synchroniser. Its state, filter and output flops sit behind the kit's clock gate, which shuts in ON while pg_raw is
high and opens on the first low sample, so the logic draws 2.25 uA idle in ON (iq, tt).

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

13. Clamp core layout
---------------------

The clamp core is drawn in Magic by layout/hood_esd.tcl with the kit's device generators, 83 x 75 um: the three MIM
units of the detector at the top, the trigger below them, and the finger array of the clamp, 8 x 375 um at
L = 0.13 um, at the bottom, inside a ptap guard ring, with the gate bus fed from the middle. It has zero DRC errors
and matches its schematic (signoff run of signoff/hood_esd.toml); the project's own rule script gives LU.b 5.1 um at
worst against 20 um, and no wide-metal spacing error. The picture below (hood_esd_layout.png) is drawn by KLayout
from the GDS (`make layout-png`).

.. image:: hood_esd_layout.png
   :alt: Layout of the clamp core

14. Limits of these figures
---------------------------

Four limits apply to every figure in this datasheet.

- ngspice models only active-MOS conduction, with no snapback or breakdown. The stress figures hold only while the
  clamp carries the pulse as an ordinary MOSFET; what the rail does if a junction breaks down or a parasitic bipolar
  snaps back is not simulated. The peaks, 1.4 to 1.65 V, stay well under the sg13_lv devices' breakdown, but that
  margin is not shown by a simulation.
- The stress voltages lie beyond the range over which the sg13_lv models are fitted. Under the pulses the clamp and
  the trigger see up to 1.65 V at 2 A, past the 1.2 V nominal supply and the currents the models were fitted to.
- Extraction adds no metal resistance. The extracted core carries its capacitance only; a hand estimate of the
  core's rail and ground metal, about 77 mohm, adds some 0.15 V at 2 A (0.29 V with the kit's high values), which
  would put the worst decap peak near 1.94 V against 2.8 V (design notes, section 6).
- Every offset is untrimmed. The comparator's trip, VREF's divider ratio and the detector's thresholds are as drawn;
  the trip's spread is the mismatch run of section 7.

15. Runs
--------

Every figure above names its source: the model, the schematic (every block but the clamp core as its schematic with
estimated wire loads, the core as its extracted layout) or the extracted core. They come from these runs:

- The signoff run of signoff/hood.toml in CI (`bash .ci/run` on a fresh clone at commit b65b430, whose circuits,
  benches and logic this document's tree keeps, with an empty HOME;
  `make test` runs `signoff run` on both configurations): every row of section 4, the figures beside them, the model's
  figures of section 11, the detector's of section 8, the sequencer's of section 12, the mode changes of section 9
  and the planted faults. Its verdict was SIGNOFF PASS for hood, with 24 of 24 rows met and 3 of 3 faults caught, and
  SIGNOFF OPEN for hood_esd, whose one open item, cdm_core, stands in signoff/pending.
- `make cdm-core` in the same CI run: cdm_core at the four corners.
- `make crossings`, outside CI: section 10 (doc/crossings.rst names its run).
- `make plots`, outside CI: the curves of sections 5 to 7 from its own runs of the wake, cdm, tlp and trip benches by
  `signoff sim` at tt, ss_hot and ss_cold. It installs gnuplot from Debian when it is missing.
- `make layout-png`: the layout picture of section 13.
- `signoff sim signoff/hood.toml trip --corner tt --samples 0`: the trip error without mismatch at tt.
- The fault trickle_ballast_half, applied to a copy by hand, with the model bench and the wake bench run there by
  `signoff sim` at the four corners: the figures of the fault in section 11. signoff run's own fault check caught it
  by wake_ramp.
