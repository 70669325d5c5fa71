# HOOD: header and overstress discharge for the 1.2 V lane domain

HOOD is a hard macro for IHP SG13G2, built of sg13_lv devices only. It switches the always-on 1.2 V supply VDD onto
the lane rail VDDG through a segmented PMOS header, paced by a sequencer so that the rail ramps in 1.5 to 3 us,
reports power-good, and guards the rail's decap with an RC-inverter-NMOS clamp while the lane is unpowered. Its
main figure is the peak decap voltage, at most 2.8 V, under a 2 A charged-device-like pulse into the unpowered rail.

## 1. Block diagram

```
 VDD ──┬────────────────────────┬──────────────────────────────┐
       │ S0a, S0b: PMOS + rppd   │ S1..S3: 3 x 1360 um PMOS     │   (n-wells on VDD)
       │ inverter-chain drivers ◄┴── kit buffers ◄── seg_on[4:0]│
       │                                                        ▼
 CLK ─►│ hood_seq (SystemVerilog) ──► PG, TIMEOUT     VDDG ── rail metal ── VDDG_ESD ──┬────────┐
 RST_N►│   ▲ pg_raw                                    │                       rhigh   │        │
 EN ──►│   │                                           │                  N_RC ├─► inverter ─► N_G ─► 3 mm NMOS clamp
       │ hood_pgcmp: 5-T OTA + inverter ◄── TAP ◄── hood_div (5 x 68 kohm rppd, k = 3/5)
 VREF ─┴──────────┘                                                       cap_cmim
```

The leaf cells are xschem schematics in `xschem/` and the levels above are hand-written SPICE in `spice/`. The
schematics of hood_div, hood_pgcmp and hood_clamp are written by `xschem/gen/schematics.tcl`, and `make test` checks
that they equal its output; the other leaves are hand-written. The clamp core is drawn by `layout/hood_esd.tcl` in
Magic, and every bench simulates its extraction.

| Cell | File | Contents |
|---|---|---|
| hood_seg_trickle | xschem/hood_seg_trickle.sch | S0a (2.0 kohm ballast) and S0b (1.2 kohm ballast) with their drivers |
| hood_seg | xschem/hood_seg.sch | one 1360 um main segment with its three-stage driver |
| hood_rcdet | xschem/hood_rcdet.sch | rhigh 58.6 kohm and three 26 um cap_cmim units, 3.0 pF |
| hood_inv | xschem/hood_inv.sch | trigger inverter, PMOS 200/0.13 um, NMOS 60/1.5 um |
| hood_clamp | xschem/hood_clamp.sch | clamp NMOS, 8 x 375 um at L = 0.13 um, two half rows either side of the gate spine |
| hood_div | xschem/hood_div.sch | five equal 68 kohm rppd units, tap after three |
| hood_pgcmp | xschem/hood_pgcmp.sch | 5-T OTA with rppd-referenced tail, output inverter |
| hood_header | spice/hood_header.spice | trickle cell and three main segments |
| hood_esd | spice/hood_esd.spice, layout/hood_esd.tcl | clamp core: detector, inverter, clamp; drawn, 83 x 75 um |
| hood_core, hood | spice/hood.spice | the analog core with its kit buffers, and the macro with the sequencer |
| hood_seq | rtl/hood_seq.sv | sequencer; in d_cosim (spice/hood_seq_cosim.spice) or synthesised to kit cells |

The drawn clamp core is shown below: the MIM units at the top, the trigger below them, the finger array at the bottom.

![Clamp core layout](doc/hood_esd_layout.png)

## 2. Results

The table gives every row of the specification with its figure at the typical corner (tt, 1.2 V, 27 C) and the worst
over the corners the row names. Every figure is from `signoff run signoff/hood.toml` in CI (`bash .ci/run` on a fresh
clone at commit b65b430, whose circuits, benches and logic this tree keeps, with an empty HOME) unless the source says
otherwise; its verdict was SIGNOFF PASS, with 24 of 24 rows met and the 3 planted faults of that configuration caught.
In that configuration the clamp core is its extracted layout (capacitance only, fingers merged) and every other block
is its schematic with estimated wire loads, so the stress rows and the clamp current are on the extracted core, and
the rest on the schematic with the extracted core in place. model_wake compares the real-number model with those
transistors. The datasheet, doc/datasheet.rst, gives every row at every corner, the curves and the four limits of
these figures.

| Row | Limit | tt | Worst over the row's corners | Source |
|---|---|---|---|---|
| cdm_peak: decap peak, 2 A CDM-like pulse | at most 2.8 V | 1.402 V | 1.651 V at ss_hot | extracted core, signoff run |
| tlp_peak: rail peak, 1.33 A for 100 ns | at most 3.0 V | 1.196 V | 1.353 V at ss_hot | extracted core, signoff run |
| cdm_core: the core alone on the decap, 2 A | at most 2.8 V | 1.402 V | 1.651 V at ss_hot | extracted core, `make cdm-core` (pending, see below) |
| wake_clamp: clamp current in a wake-up | at most 1 mA | 0.0153 mA | 0.0387 mA at ff_hot | extracted core, signoff run |
| wake_pg: EN to PG | at most 5 us | 3.42 us | 3.66 us at ss_cold | schematic, signoff run |
| wake_ramp: rail 10% to 90% | 1.5 to 3.0 us | 2.25 us | 1.78 us at ff_hot, 2.66 us at ss_hot | schematic, signoff run |
| func_tt: failed checks of wake, load and sleep | 0 | 0 | 0 (tt only) | schematic, signoff run |
| func: the same at every corner | 0 | 0 | 0 at every corner | schematic, signoff run |
| pg_trip: trip less 0.9 VDD, 40 samples at ss_cold | within 27 mV | 2.56 mV (one run) | 7.28 mV (sample 19); mean 1.70, sigma 2.60 mV | schematic, signoff run; tt by signoff sim |
| header_drop: 20 mA, every segment on | at most 30 mV | 10.0 mV | 14.5 mV at ss_hot | schematic, signoff run; tt by signoff sim |
| iq: enabled, unloaded, logic on kit cells | at most 20 uA | 8.70 uA, of which the logic 2.25 uA | tt only | schematic, signoff run |
| clamp_leak (stretch): clamp leakage | at most 50 uA | 0.18 uA | 19.0 uA at ff_hot | extracted core, signoff run; tt by signoff sim |
| model_wake: model against transistors, EN to pg_raw | at most 10% | 0.085% | 0.765% at ff_hot | model against schematic, signoff run |
| seq_bench: failed checks of the sequencer's bench (17 cases) | 0 | 0 | tt only | RTL and model, signoff run |
| seq_reset: unknown outputs after reset | 0 | 0 | tt only | synthesised netlist in Icarus, signoff run |
| seq_route: routing violations in the kit's flow | 0 | 0 | tt only | routed layout, signoff run |
| seq_setup_slow, seq_hold_slow: slack, 5% derate | at least 0 | 9.344 ns, 0.318 ns | the flow's slow corner | routed layout with its parasitics, signoff run |
| seq_setup_fast, seq_hold_fast: slack, 5% derate | at least 0 | 9.739 ns, 0.093 ns | the flow's fast corner | routed layout with its parasitics, signoff run |
| mode_short to mode_powerup: failed checks of six mode changes | 0 | 0 each | tt only | schematic, signoff run (section 2.1) |

The tt figures of trip, drop and leak, whose rows name other corners, are from `signoff sim signoff/hood.toml trip
drop leak --corner tt --samples 0` at commit fd979a4 (trip 2.561 mV, drop 10.04 mV, leak 0.184 uA; schematic, with
the extracted core). The drawn core has zero DRC errors and matches its schematic in `signoff run
signoff/hood_esd.toml`. Its own row, cdm_core, is locked without the reason that signoff asks of a deck with no
supply, so signoff run reports it as an error and it stands in signoff/pending; `make cdm-core`, which CI runs, gives
its figures one corner at a time. The project's own rule script gives LU.b 5.1 um at worst (limit 20 um) and no
wide-metal spacing error on the drawn core (`make rules`).

The figures beside the rows, from the same run of signoff/hood.toml:

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| wake lag_max_mv (rail less N_RC) | 151.5 | 126.8 | 172.2 | 101.4 |
| wake vng_peak_mv (clamp gate) | 54.3 | 4.9 | 109.1 | 1.2 |
| wake vstep_s1_mv (rail step at S1) | 80.9 | 72.8 | 74.3 | 87.6 |
| cdm vdd_peak_v (floating VDD) | 1.156 | 1.406 | 1.190 | 1.243 |
| tlp vrail_110ns_v | 1.196 | 1.353 | 1.278 | 1.187 |
| tlp hold_ns (N_G above the 1.33 A level) | 112.0 | 111.7 | 111.8 | 111.9 |

At ff_hot and ss_hot the header's off-state leakage holds the idle rail above 10% of the supply when EN rises, so
the ramp there is timed from EN. In both stress benches N_G follows the rail until the pulse ends, so hold_ns is set
by the pulse, not by the detector, and the rail stays under 1.7 V, where the clamp carries the pulse with its gate
near its drain. The extraction adds no metal resistance; a hand estimate of the core's own rail and ground metal,
about 77 mohm, adds some 0.15 V at 2 A (doc/design-notes.md, section 6).

### 2.1 Mode changes

The mode changes of the whole macro run at tt with the sequencer acting, each as a row of signoff/hood.toml that
counts its failed checks. The table below gives each one's figures from the same signoff run; every row has 0
failures.

| Row | Case | Figures |
|---|---|---|
| mode_short | rail shorted by 0.1 ohm from before EN | TIMEOUT 10.10 us after EN; supply 1.56 mA (10 ns average) against the trickle's 1.68 mA; S1 to S3 never on |
| mode_load_ramp | 20 mA load from mid-ramp | rail held at 87 mV, S1 never on, TIMEOUT at 10.10 us; clamp 0.008 mA |
| mode_overload | 200 mA in ON | rail 1.0809 V, FAULT 701 ns after the load (367 ns after pg_raw falls); header 203 mA for 699 ns |
| mode_short_on | 0.1 ohm short in ON | FAULT 381 ns after the short (354 ns after pg_raw falls); header 2.0 A peak for 379 ns, 298 nC |
| mode_rewake | EN low in mid-ramp, high again 1 us later | rail 0.77 V at the second EN; PG 2.68 us after it; clamp 0.015 mA |
| mode_powerup | VDD from 0 in 1 us and in 20 ns, RST_N and EN low | rail 3.2 and 2.8 mV; clamp 0.5 and 34 uA; header gates trail VDD by 228 and 351 mV |

### 2.2 Crossings

Each block's shortest bench was run once at the six crossings of the specification's ranges (slow and cold; fast
and hot at low supply; fast devices with slow passives, hot and cold; slow devices with fast passives, hot and cold)
by `make crossings`, outside CI. Every row those benches measure was met at every crossing; doc/crossings.rst holds
every figure. The worst were cdm_peak 1.651 V and tlp_peak 1.444 V (ss, 1.08 V, 105 C, bcs), wake_clamp 0.043 mA
(ff, 1.32 V, 105 C, wcs), wake_pg 3.66 us and wake_ramp 1.74 to 2.45 us, and lag_max_mv 207 (ff, 1.32 V, 0 C, wcs),
where N_G peaks at 14 mV.

### 2.3 Planted faults

Four faults are planted, each a patch that signoff applies to a copy of the project, and all four are caught.
tests/faults/header_well_on_rail.patch ties the main segments' n-well to the gated rail: the well diodes then carry
1.43 A into a shorted rail and mode_short fails. tests/faults/trickle_ballast_half.patch draws S0a's ballast at half
its length: the wake-up time falls alike in the model and on transistors (2.624 to 2.020 us and 2.627 to 2.021 us at
tt, model bench on the patched copy by signoff sim), and wake_ramp fails at ff_hot with 1.36 us.
tests/faults/seq_loss_filter_short.patch makes the sequencer's loss filter count one sample short, which seq_bench
catches. tests/faults/clamp_row_off_gate_bus.patch, in the core's configuration, leaves one row of clamp fingers off
the gate bus, which LVS finds.

### 2.4 Model, sequencer and datasheet

The real-number model, model/hood_rnm.sv, takes its parameters from block runs at each corner (benches/model/run.tcl)
and agrees with the transistors on the wake-up time, EN to pg_raw's first rise, within 0.8% at every corner. The
sequencer's bench, tb/hood_seq_tb.sv, runs 17 cases around the RTL and the model; its reset test runs the synthesised
netlist on the kit's cell models; flow/hood_seq_flow.tcl takes it through the kit's stock OpenROAD flow to a routed
113 x 113 um layout. doc/datasheet.rst holds the figures at every corner, the detector's time constant and lag window,
the trip histogram and the curves (doc/wake.png, cdm.png, tlp.png, trip.png), and the four limits of the figures.

## 3. The current-bounded wake-up

A normal wake-up looks like an ESD edge to the clamp's RC detector, and the detector is least able to hold the clamp
off while the rail is low, where the ramp is steepest and the trigger inverter is subthreshold. HOOD therefore
starts the ramp on one trickle segment, S0a, whose rppd ballast passes at most 0.8 mA into a grounded rail at every
corner. Should the clamp turn on, the rail falls, the detector's lag reverses and the inverter pulls the clamp gate
back, so the clamp can never divert more than S0a supplies. A second trickle segment, S0b, speeds the ramp only once
the rail is past about 0.5 V, and the three main segments wait until power-good has held for four clock cycles, so
a shorted or loaded rail never meets the 4 mm of main header.

## 4. Ports

| Port | Kind | Description |
|---|---|---|
| VDD, VSS | supply | always-on supply, 1.08 to 1.32 V, 0 to 105 C |
| VDDG | gated supply | lane rail, header output and divider input |
| VDDG_ESD | gated supply | the clamp core's rail pin, joined to VDDG by the rail metal |
| VREF | analog in | reference, 0.9 x 0.6 x VDD through 10 kohm |
| CLK | in | 25 MHz clock |
| RST_N, EN | in | asynchronous active-low reset; wake request |
| PG | out | power-good, registered |
| TIMEOUT | out | fault: no power-good 250 cycles after S0a turns on (10.1 us after EN), or power-good lost 8 cycles after S1; every segment off, held until EN falls |

## 5. Use

Build everything from source (xschem netlists, the d_cosim module, the synthesised sequencer, the clamp core's layout
and extraction) and run the main bench, the sequenced wake-up, at the typical corner:

```
make && make sim BENCH=wake CORNER=tt
```

Run the tests of the benches' measurements, of the model's fits and of the sequencer bench's driver, the schematic
generator's check, the rule script's cases and the core's own checks, and then the whole sign-off of both
configurations (`make test` is what CI runs, through `.ci/run`):

```
make test
```

Some parts run on their own too: `make seqtb` (the sequencer's bench and reset test), `make flow` (the sequencer
through the kit's OpenROAD flow, into build/flow), `make sim BENCH=model CORNER=ss_hot` (the model against the
transistors at one corner). Outside CI, `make crossings` runs the crossings and rewrites doc/crossings.rst, `make
plots` redraws the datasheet's curves from its own bench runs (it installs gnuplot from Debian when it is missing),
and `make layout-png` redraws the layout picture.

The project needs the kit ihp-sg13g2 under `$PDK_ROOT`, xschem, ngspice 45 with its Icarus bridge (ivlng), Icarus
Verilog, Yosys, Magic, KLayout, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Tcl and `signoff`, the
project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
