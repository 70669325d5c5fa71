# HOOD: header and overstress discharge for the 1.2 V lane domain

HOOD is a hard macro for IHP SG13G2, built of sg13_lv devices only. It switches the always-on 1.2 V supply VDD onto
the lane rail VDDG through a segmented PMOS header, paced by a sequencer so that the rail ramps in 1.5 to 3 us,
reports power-good, and guards the rail's decap with an RC-inverter-NMOS clamp while the lane is unpowered. Its
main figure is the peak decap voltage, at most 2.8 V, under a 2 A charged-device-like pulse into the unpowered rail.

## 1. Block diagram

```
 VDD ──┬────────────────────────┬──────────────────────────────┐
       │ S0a, S0b: PMOS + rppd   │ S1..S3: 3 x 2620/0.3 um PMOS │   (n-wells on VDD)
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
that they equal its output; the other leaves are hand-written. Two blocks are drawn in Magic with the kit's device
generators, the clamp core by `layout/hood_esd.tcl` and the header by `layout/hood_header.tcl`, and every bench of
the macro simulates both extractions (capacitance only, fingers merged). The power-good block, the sequencer's
routed layout and the whole macro are not drawn into the macro yet (signoff/pending).

| Cell | File | Contents |
|---|---|---|
| hood_seg_trickle | xschem/hood_seg_trickle.sch | S0a (2.0 kohm ballast) and S0b (1.2 kohm ballast) with their drivers |
| hood_seg | xschem/hood_seg.sch | one main segment, 2620 um at L = 0.3 um, with its three-stage driver (last stage 90 um PMOS, 2/2 um weak pull-down) |
| hood_rcdet | xschem/hood_rcdet.sch | rhigh 58.6 kohm and three 26 um cap_cmim units, 3.0 pF |
| hood_inv | xschem/hood_inv.sch | trigger inverter, PMOS 200/0.13 um, NMOS 60/1.5 um |
| hood_clamp | xschem/hood_clamp.sch | clamp NMOS, 8 x 375 um at L = 0.13 um, two half rows either side of the gate spine |
| hood_div | xschem/hood_div.sch | five equal 68 kohm rppd units, tap after three |
| hood_pgcmp | xschem/hood_pgcmp.sch | 5-T OTA with rppd-referenced tail, output inverter |
| hood_header | spice/hood_header.spice, layout/hood_header.tcl | trickle cell and three main segments, 7.86 mm in all; drawn, 147.7 x 105.2 um |
| hood_esd | spice/hood_esd.spice, layout/hood_esd.tcl | clamp core: detector, inverter, clamp; drawn, 83 x 75 um |
| hood_core, hood | spice/hood.spice | the analog core with its kit buffers, and the macro with the sequencer |
| hood_seq | rtl/hood_seq.sv | sequencer; in d_cosim (spice/hood_seq_cosim.spice) or synthesised to kit cells |

The drawn blocks are shown below. The clamp core: the MIM units at the top, the trigger below them, the finger array
at the bottom. The header: six rows of main-segment fingers, the three segments side by side in each row, over the strip
of drivers, with the trickle cell's ballasts at the bottom left.

![Clamp core layout](doc/hood_esd_layout.png)

![Header layout](doc/hood_header_layout.png)

## 2. Results

The table gives every row of the specification, and the project's own rows, with the figure at the typical corner
(tt, 1.2 V, 27 C) and the worst over the corners each row names. Every figure is from CI on a clean clone at commit
a95da79 (`bash .ci/run`, empty HOME; 6.8 minutes on 8 cores) unless the source says otherwise. That run signed off
all three configurations: SIGNOFF PASS for signoff/hood.toml (25 of 25 rows, 2 planted faults caught),
signoff/hood_esd.toml (the clamp core: DRC 0, LVS match, cdm_core, 1 fault caught) and signoff/hood_header.toml (the
header: DRC 0, LVS match, header_drop_block and s0a_current, 2 faults caught). In hood.toml the drawn cells are
exactly hood_esd and hood_header, each simulated as its extraction (capacitance only, fingers merged); hood_div,
hood_pgcmp and the kit's cells are their SPICE netlists. model_wake compares the real-number model with those
transistors. The datasheet, doc/datasheet.rst, gives every row at every corner, the curves and the limits of these
figures.

| Row | Limit | tt | Worst over the row's corners | Source |
|---|---|---|---|---|
| cdm_peak: decap peak, 2 A CDM-like pulse | at most 2.8 V | 1.402 V | 1.651 V at ss_hot | extracted core and header |
| tlp_peak: rail peak, 1.33 A for 100 ns | at most 3.0 V | 1.196 V | 1.353 V at ss_hot | extracted core and header |
| cdm_core: the core alone on the decap, 2 A | at most 2.8 V | 1.402 V | 1.651 V at ss_hot | extracted core, hood_esd.toml |
| wake_clamp: clamp current in a wake-up | at most 1 mA | 0.0172 mA | 0.0405 mA at ff_hot | extracted core and header |
| wake_pg: EN to PG | at most 5 us | 3.46 us | 3.66 us at ss_cold | extracted core and header, schematic power-good |
| wake_ramp: rail 10% to 90% | 1.5 to 3.0 us | 2.23 us | 2.23 us at tt, 2.61 us at ss_hot | the same |
| func_tt: failed checks of wake, load and sleep | 0 | 0 | 0 (tt only) | the same |
| func: the same at every corner | 0 | 0 | 0 at every corner | the same |
| pg_trip: trip less 0.9 VDD, 40 samples at ss_cold | within 27 mV | 2.56 mV (one run) | 7.28 mV (sample 19); mean 1.70, sigma 2.60 mV | schematic power-good; tt by signoff sim |
| header_drop: 20 mA, every segment on | at most 30 mV | 12.0 mV | 16.80 mV at ss_hot | extracted header in the macro; tt by signoff sim |
| header_drop_block: the same on the header alone | at most 30 mV (budget 20 mV) | - | 16.80 mV at ss_hot | extracted header, hood_header.toml |
| s0a_current: S0a alone into a grounded rail | at most 0.8 mA | 0.579 mA | 0.710 mA at ff_hot | extracted header, hood_header.toml |
| iq: enabled, unloaded, logic on kit cells | at most 20 uA | 8.85 uA: core 6.60, logic 2.25 | tt only | extracted core and header, synthesised logic |
| sleep_header: header into a 0 V rail, asleep | at most 8 uA | 0.049 uA | 7.14 uA at ff_hot | extracted header |
| clamp_leak (stretch): clamp leakage | at most 50 uA | 0.18 uA | 19.0 uA at ff_hot | extracted core; tt by signoff sim |
| model_wake: model against transistors, EN to pg_raw | at most 10% | 0.055% | 1.55% at ff_hot | model against the transistors above |
| seq_bench: failed checks of the sequencer's bench (17 cases) | 0 | 0 | tt only | RTL and model |
| seq_reset: unknown outputs after reset | 0 | 0 | tt only | synthesised netlist in Icarus |
| seq_route: routing violations in the kit's flow | 0 | 0 | tt only | routed layout |
| seq_setup_slow, seq_hold_slow: slack, 5% derate | at least 0 | 9.344 ns, 0.318 ns | the flow's slow corner | routed layout with its parasitics |
| seq_setup_fast, seq_hold_fast: slack, 5% derate | at least 0 | 9.739 ns, 0.093 ns | the flow's fast corner | routed layout with its parasitics |
| mode_short to mode_powerup: failed checks of six mode changes | 0 | 0 each | tt only | extracted core and header (section 2.1) |

header_drop_block and s0a_current are the header's own rows (signoff/hood_header.toml), and sleep_header is a row of
hood.toml; the specification's 30 mV drop is met with the header alone held to 20 mV, so that its metal from the VDD
pin to the VDDG pin has 3 mV left (a hand estimate of that metal gives 38 to 67 mohm at 105 C, against 0.15 ohm;
doc/design-notes.md, section 9). The tt figures of trip, drop and leak, whose rows name other corners, are from
`signoff sim signoff/hood.toml trip leak --corner tt --samples 0` at commit fd979a4 (trip 2.561 mV, leak 0.184 uA;
neither bench holds the header) and `signoff sim signoff/hood.toml drop --corner tt` on the drawn header at commit
d015a39 (12.04 mV). The project's own rule script gives LU.b 5.1 um at worst on the core and 7.7 um on the header
(limit 20 um) and no wide-metal spacing error on either (`make rules`, same CI run).

The figures beside the rows, from the same run of signoff/hood.toml:

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| wake lag_max_mv (rail less N_RC) | 154.2 | 120.2 | 172.0 | 103.3 |
| wake vng_peak_mv (clamp gate) | 68.5 | 1.7 | 108.9 | 2.0 |
| wake vstep_s1_mv (rail step at S1) | 79.2 | 75.4 | 74.8 | 90.5 |
| wake v_rail_en (idle rail when EN rises), V | 0.012 | 0.189 | 0.001 | 0.212 |
| wake iclamp_sleep_ua (clamp pin's peak as EN falls) | 396 | 173 | 208 | 562 |
| wake vng_sleep_mv (clamp gate's peak then) | 1.23 | 0.99 | 0.75 | 2.11 |
| sleep sleep_ua (whole macro asleep), uA | 4.67 | 4.58 | 3.73 | 14.98 |
| sleep: logic, core and header, uA | 2.24, 2.43, 0.049 | 1.99, 2.60, 0.71 | 1.95, 1.77, 0.002 | 4.31, 10.68, 7.14 |
| cdm vdd_peak_v (floating VDD) | 1.169 | 1.439 | 1.232 | 1.230 |
| tlp vrail_110ns_v | 1.196 | 1.353 | 1.278 | 1.187 |
| tlp hold_ns (N_G above the 1.33 A level) | 112.0 | 111.7 | 111.8 | 111.9 |

At ff_hot and ss_hot the header's off-state leakage holds the idle rail above 10% of the supply when EN rises, so
the ramp there is timed from EN. At sleep the header's 90 um last stages turn its segments off within a nanosecond,
and the gates' overlap kicks the rail 7 to 12 mV over the supply, where it then floats on the decap: the clamp core's
pin carries that edge for about 0.1 ns as displacement current (iclamp_sleep_ua), while its gate rises by 2 mV at
most. In both stress benches N_G
follows the rail until the pulse ends, so hold_ns is set by the pulse, not by the detector, and the rail stays under
1.7 V, where the clamp carries the pulse with its gate near its drain. The extraction adds no metal resistance; a
hand estimate of the core's own rail and ground metal, about 77 mohm, adds some 0.15 V at 2 A (doc/design-notes.md,
section 6).

**Sleep current.** The sleep bench holds the macro asleep (EN low, RST_N high, the clock running, the rail held at
0 V), with the sequencer synthesised on the kit's cells. The header's share meets its 8 uA at every corner. The
whole macro's figure does not meet its goals of 0.5 uA at tt and 10 uA at ff_hot, which are not rows: the comparator
and its bias (about 2.4 uA at tt) and the free-running side of the logic (about 2.2 uA at tt) are not put to sleep
yet. The iq bench's other corners, outside CI (`signoff sim signoff/hood.toml iq --corner ff_hot,ss_hot,ss_cold`
at commit c5db07e), give 7.44 uA at ss_hot, 6.76 uA at ss_cold and 35.2 uA at ff_hot, over the 20 uA that the
specification sets at tt alone; the clamp's own 19 uA of leakage is most of it.

### 2.1 Mode changes

The mode changes of the whole macro run at tt with the sequencer acting, each as a row of signoff/hood.toml that
counts its failed checks. The table below gives each one's figures from the same signoff run; every row has 0
failures.

| Row | Case | Figures |
|---|---|---|
| mode_short | rail shorted by 0.1 ohm from before EN | TIMEOUT 10.10 us after EN; supply 1.57 mA (10 ns average) against the trickle's 1.68 mA; S1 to S3 never on |
| mode_load_ramp | 20 mA load from mid-ramp | rail held at 87 mV, S1 never on, TIMEOUT at 10.10 us; clamp 0.010 mA |
| mode_overload | 200 mA in ON | rail 1.061 V, 19 mV under the trip; FAULT 462 ns after the load (370 ns after pg_raw falls); header 212 mA for 459 ns |
| mode_short_on | 0.1 ohm short in ON | FAULT 382 ns after the short (354 ns after pg_raw falls); header 5.07 A for about 2 ps as the bench's ideal switch closes, then at most 1.06 A (the wave from a rerun outside CI, design notes section 9), for 379 ns in all, 234 nC |
| mode_rewake | EN low in mid-ramp, high again 1 us later | rail 0.76 V at the second EN; PG 2.72 us after it; clamp 0.016 mA |
| mode_powerup | VDD from 0 in 1 us and in 20 ns, RST_N and EN low | rail 6.5 and 6.5 mV; clamp 1.1 and 82 uA; header gates trail VDD by 175 and 269 mV |

### 2.2 Crossings

Each block's shortest bench was run once at the six crossings of the specification's ranges (slow and cold; fast
and hot at low supply; fast devices with slow passives, hot and cold; slow devices with fast passives, hot and cold)
by `make crossings`, outside CI, on the drawn header and core. Every row those benches measure was met at every
crossing; doc/crossings.rst holds every figure. The worst were cdm_peak 1.651 V and tlp_peak 1.444 V (ss, 1.08 V,
105 C, bcs), header_drop 16.80 mV (the same), wake_clamp 0.044 mA (ff, 1.32 V, 105 C, wcs), wake_pg 3.66 us (ss,
1.08 V, 0 C, wcs), wake_ramp 2.10 to 2.64 us, and lag_max_mv 222 (ff, 1.32 V, 0 C, wcs), where N_G peaks at 77 mV.

### 2.3 Planted faults

Five faults are planted, each a patch that signoff applies to a copy of the project, and all five are caught. A
fault in the drawn header patches its layout script and its schematic together, and its build redraws and
re-extracts the header. In hood.toml, tests/faults/header_well_on_rail.patch ties the main segments' n-well to the
gated rail: the well diodes then carry 1.58 A into a shorted rail and mode_short fails (4 failed checks);
tests/faults/seq_loss_filter_short.patch makes the sequencer's loss filter count one sample short, which seq_bench
catches. In hood_header.toml, tests/faults/trickle_ballast_half.patch draws S0a's ballast at half its length, and
s0a_current reads 0.85 to 1.34 mA against 0.8 mA; tests/faults/header_gate_off_driver.patch stops one segment's gate
spine short of its driver, which LVS finds. In hood_esd.toml, tests/faults/clamp_row_off_gate_bus.patch leaves one
row of clamp fingers off the gate bus, which LVS finds.

### 2.4 Model, sequencer and datasheet

The real-number model, model/hood_rnm.sv, takes its parameters from block runs at each corner (benches/model/run.tcl)
and agrees with the transistors on the wake-up time, EN to pg_raw's first rise, within 1.6% at every corner; at
ff_hot the rest is the idle rail, set by the balance of the header's and the clamp's leakages (doc/design-notes.md,
section 9). The sequencer's bench, tb/hood_seq_tb.sv, runs 17 cases around the RTL and the model; its reset test
runs the synthesised netlist on the kit's cell models; flow/hood_seq_flow.tcl takes it through the kit's stock
OpenROAD flow to a routed 113 x 113 um layout. doc/datasheet.rst holds the figures at every corner, the detector's
time constant and lag window, the trip histogram and the curves (doc/wake.png, cdm.png, tlp.png, trip.png), and the
limits of the figures.

## 3. The current-bounded wake-up

A normal wake-up looks like an ESD edge to the clamp's RC detector, and the detector is least able to hold the clamp
off while the rail is low, where the ramp is steepest and the trigger inverter is subthreshold. HOOD therefore
starts the ramp on one trickle segment, S0a, whose rppd ballast passes at most 0.8 mA into a grounded rail at every
corner. Should the clamp turn on, the rail falls, the detector's lag reverses and the inverter pulls the clamp gate
back, so the clamp can never divert more than S0a supplies. A second trickle segment, S0b, speeds the ramp only once
the rail is past about 0.5 V, and the three main segments wait until power-good has held for four clock cycles, so
a shorted or loaded rail never meets the 7.86 mm of main header.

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

Build everything from source (xschem netlists, the d_cosim module, the synthesised sequencer, the layouts and
extractions of the clamp core and the header) and run the main bench, the sequenced wake-up, at the typical corner:

```
make && make sim BENCH=wake CORNER=tt
```

Run the tests of the benches' measurements, of the model's fits and of the sequencer bench's driver, the schematic
generator's check and the rule script on both drawn blocks, and then the whole sign-off of the three configurations,
the macro's, the clamp core's and the header's (`make test` is what CI runs, through `.ci/run`):

```
make test
```

Some parts run on their own too: `make seqtb` (the sequencer's bench and reset test), `make flow` (the sequencer
through the kit's OpenROAD flow, into build/flow), `make sim BENCH=model CORNER=ss_hot` (the model against the
transistors at one corner). Outside CI, `make crossings` runs the crossings and rewrites doc/crossings.rst, `make
plots` redraws the datasheet's curves from its own bench runs (it installs gnuplot from Debian when it is missing),
`make layout-png` redraws the layout pictures, and `make header-l` runs one main segment at four gate lengths for the
design notes' table of drop against off-state current.

The project needs the kit ihp-sg13g2 under `$PDK_ROOT`, xschem, ngspice 45 with its Icarus bridge (ivlng), Icarus
Verilog, Yosys, Magic, KLayout, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Tcl and `signoff`, the
project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
