# HOOD: header and overstress discharge for the 1.2 V lane domain

HOOD is a hard macro for IHP SG13G2, built of sg13_lv devices only. It switches the always-on 1.2 V supply VDD onto
the lane rail VDDG through a segmented PMOS header, paced by a sequencer so that the rail ramps in 1.5 to 3 us,
reports power-good, and guards the rail's decap with an RC-inverter-NMOS clamp while the lane is unpowered. With its
pin QOD tied high it also discharges the rail whenever the lane sleeps, the quick output discharge of a load switch. Its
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
       │ hood_pgcmp: 5-T OTA, gain stage ◄── TAP ◄── hood_div (5 x 248 kohm rppd, k = 3/5)
 VREF ─┴─────────┘ ▲ pg_en (bias off while asleep)                         cap_cmim
 QOD ─► hood_seq ──► dis_on ──► kit buffer ──► hood_dis: VDDG ── 744 ohm rppd ── 40/0.13 um NMOS ── VSS
                                                          and with CSEL high a second leg; CSEL also turns on
 CSEL (static: 1 nF low, 2 nF high) ─────────────────────► the trickle's twins of S0a and S0b
```

The leaf cells are xschem schematics in `xschem/` and the levels above are hand-written SPICE in `spice/`. The
schematics of hood_div, hood_pgcmp and hood_clamp are written by `xschem/gen/schematics.tcl`, and `make test` checks
that they equal its output; the other leaves are hand-written. Four blocks are drawn in Magic with the kit's device
generators, the clamp core by `layout/hood_esd.tcl`, the header by `layout/hood_header.tcl`, the power-good block
by `layout/hood_pg.tcl` and the discharge leg by `layout/hood_dis.tcl`, and every bench of the macro simulates their
extractions (capacitance only; the core's and the header's fingers merged). The whole macro is drawn too:
`layout/hood.tcl` places the four blocks, seven kit buffers and the sequencer's routed block from the kit's OpenROAD
flow, wires them, and writes the GDS and the LEF.

The table below lists the macro's views and the make target that builds each; all but the picture go to build/.

| View | File | Built by |
|---|---|---|
| Schematic, the LVS level | spice/hood_macro.spice over spice/hood_core.spice, the blocks' levels and the xschem leaves, with the flow's final netlist as kit cells (build/macro/hood_seq.spice) | `make netlists macro` |
| Schematic, the benches' level | spice/hood.spice (VDDG_ESD a pin of its own, the sequencer in d_cosim or synthesised) | `make netlists cosim syn` |
| Layout | build/layout/hood_macro.gds from layout/hood.tcl; picture doc/hood_macro_layout.png | `make macro`; `make layout-png` |
| LEF abstract | build/layout/hood_macro.lef, written by Magic from the layout | `make macro` |
| Extracted netlist | build/extracted/hood_macro.spice (capacitance only), as signoff simulates it in cdm_macro | `make macro-extract` |
| Real-number model | model/hood_rnm.sv, with its parameters fitted from block runs at each corner | `make sim BENCH=model CORNER=tt` |
| Sequencer | rtl/hood_seq.sv; its routed block build/flow/results/ihp-sg13g2/hood_seq/base/6_final.gds | `make macro` (or `make flow`) |

The cells are listed below.

| Cell | File | Contents |
|---|---|---|
| hood_seg_trickle | xschem/hood_seg_trickle.sch | S0a (2.0 kohm ballast) and S0b (1.2 kohm ballast) with their drivers, and their twins for the 2 nF lane (L = 0.3 um switches, ballasts 9% and 6.5% shorter), each on with its base only while CSEL is high, through a NAND2 first stage |
| hood_seg | xschem/hood_seg.sch | one main segment, 2620 um at L = 0.3 um, with its three-stage driver (last stage 90 um PMOS, 2/2 um weak pull-down) |
| hood_rcdet | xschem/hood_rcdet.sch | rhigh 58.6 kohm and three 26 um cap_cmim units, 3.0 pF |
| hood_inv | xschem/hood_inv.sch | trigger inverter, PMOS 200/0.13 um, NMOS 60/1.5 um |
| hood_clamp | xschem/hood_clamp.sch | clamp NMOS, 8 x 375 um at L = 0.13 um, two half rows either side of the gate spine |
| hood_div | xschem/hood_div.sch | five equal 248 kohm rppd units, 1.22 Mohm, tap after three |
| hood_pgcmp | xschem/hood_pgcmp.sch | 5-T OTA with rppd-referenced tail (0.77 uA at tt), second gain stage and buffer; PG_EN low switches the bias off and holds PG_RAW low |
| hood_pg | spice/hood_pg.spice, layout/hood_pg.tcl | the power-good block: divider and comparator as one cell, with dummies for matching; drawn, 52.8 x 244.0 um |
| hood_header | spice/hood_header.spice, layout/hood_header.tcl | trickle cell and three main segments, 7.86 mm in all; drawn, 147.7 x 105.2 um |
| hood_esd | spice/hood_esd.spice, layout/hood_esd.tcl | clamp core: detector, inverter, clamp; drawn, 83 x 75 um |
| hood_dis | xschem/hood_dis.sch, layout/hood_dis.tcl | quick discharge: a leg of an rppd ballast 4 x 11.2 um (744 ohm at tt) on the rail side of an sg13_lv NMOS switch, 40/0.13 um in 8 fingers, and a second leg, the same ballast over two 56 um switches in series, one on DIS and one on CSEL; drawn, 12.8 x 31.7 um |
| hood_core | spice/hood_core.spice | the analog core: header, clamp core, power-good block, discharge leg and their seven kit buffers |
| hood | spice/hood.spice | the macro as the benches simulate it, VDDG_ESD a pin joined to VDDG through the bench's probe |
| hood_macro | spice/hood_macro.spice, layout/hood.tcl | the macro as drawn, the clamp core on VDDG by name; 404.0 x 192.8 um |
| hood_seq | rtl/hood_seq.sv | sequencer; in d_cosim (spice/hood_seq_cosim.spice) or synthesised to kit cells |

The drawn blocks are shown below. The clamp core: the MIM units at the top, the trigger below them, the finger array at
the bottom. The header: six rows of main-segment fingers, the three segments side by side in each row, over the strip of
drivers, with the trickle cell's ballasts at the bottom left and the twins of S0a and S0b, with their ballasts above
them, at the left of the array. The power-good block: the transistor rows at the bottom, the input pair and mirror in
common centroid between dummies, under the bias resistor's two parts (left) and the divider's units between two dummy
units (right).

![Clamp core layout](doc/hood_esd_layout.png)

![Header layout](doc/hood_header_layout.png)

![Power-good block layout](doc/hood_pg_layout.png)

The discharge leaf: the two legs side by side, their switches at the bottom and their ballasts above them, the VSS and
VDDG plates (TopMetal1) over them, inside a substrate tie ring.

![Discharge leg layout](doc/hood_dis_layout.png)

The whole macro: the sequencer's routed block at the left with the column of kit buffers beside it, the header in the
middle and the clamp core at the right, next to the VDDG pin (the bar on the right edge), with the discharge leg at its
lower right; the power-good block lies turned at the top left, under the VDD band, and the VSS band runs along the
bottom.

![Macro layout](doc/hood_macro_layout.png)

## 2. Results

The table gives every row of the specification, and the project's own rows, with the figure at the typical corner (tt,
1.2 V, 27 C) and the worst over the corners each row names. Every figure is from CI on a clean clone at commit 28a1d0a
(`bash .ci/run`, empty HOME) unless the source says otherwise; the final CI run of section 2.7 reproduces every row's
figure. That run signed off all six configurations: SIGNOFF PASS for signoff/hood.toml (48 of 48 rows, 4 planted faults
caught), signoff/hood_esd.toml (the clamp core: DRC 0, LVS match, cdm_core, 1 fault caught), signoff/hood_header.toml
(the header: DRC 0, LVS match, header_drop_block, s0a_current and s0a_twin_current, 3 faults caught),
signoff/hood_pg.toml (the power-good block: DRC 0, LVS match, pg_trip_block, 1 fault caught), signoff/hood_dis.toml (the
discharge leaf: DRC 0, LVS match, dis_leaf_current, dis_leaf_current_both and dis_leaf_leg_match, 1 fault caught) and
signoff/hood_macro.toml (the whole macro: DRC 0, LVS match, LEF, cdm_macro, 1 fault caught). Since then the iq and sleep
benches simulate the sequencer as the macro places it, the flow's final netlist, and two of the project's own rows are
missed at ff_hot, sleep (10.75 uA) and sleep_qod (10.78 uA), against 10 uA: signoff/pending lists them, with its notes
on two figures that are no rows and miss the design's own aims (section 2.5), and CI gives SIGNOFF OPEN
for signoff/hood.toml (46 of 48 rows met) and SIGNOFF PASS for the other five (section 2.7). In hood.toml the
drawn cells are exactly hood_esd, hood_header, hood_pg and hood_dis, each simulated as its extraction (capacitance only;
the core's and the header's fingers merged); the kit's cells are their SPICE netlists. model_wake compares the
real-number model with those transistors. The datasheet, doc/datasheet.rst, gives every row at every corner, the curves
and the limits of these figures.

| Row | Limit | tt | Worst over the row's corners | Source |
|---|---|---|---|---|
| cdm_peak: decap peak, 2 A CDM-like pulse | at most 2.8 V | 1.402 V | 1.651 V at ss_hot | extracted core and header |
| tlp_peak: rail peak, 1.33 A for 100 ns | at most 3.0 V | 1.196 V | 1.353 V at ss_hot | extracted core and header |
| cdm_core: the core alone on the decap, 2 A | at most 2.8 V | 1.402 V | 1.651 V at ss_hot | extracted core, hood_esd.toml |
| cdm_macro: the whole drawn macro on the decap, 2 A | at most 2.8 V | 1.402 V | 1.651 V at ss_hot | extracted macro, hood_macro.toml |
| wake_clamp: clamp current in a wake-up | at most 1 mA | 0.0153 mA | 0.0385 mA at ff_hot | extracted core, header, power-good block and discharge leg |
| wake_pg: EN to PG | at most 5 us | 3.50 us | 3.74 us at ss_cold | the same |
| wake_ramp: rail 10% to 90% | 1.5 to 3.0 us | 2.24 us | 2.24 us at tt, 2.38 us at ss_cold | the same |
| func_tt: failed checks of wake, load and sleep | 0 | 0 | 0 (tt only) | the same |
| func: the same at every corner | 0 | 0 | 0 at every corner | the same |
| pg_trip: trip less 0.9 VDD, 40 samples at ss_cold | within 27 mV | - | 8.25 mV (worst sample); mean 0.15, sigma 2.12 mV | extracted power-good block |
| pg_trip_block: the same on the block alone | within 27 mV | - | the same samples: 8.25 mV; mean 0.15, sigma 2.12 mV | extracted power-good block, hood_pg.toml |
| pg_trip_corners (stretch): the same at tt, ss_hot, ff_hot | within 27 mV | 8.93 mV (worst sample) | 9.82 mV at ff_hot | extracted power-good block |
| pg_trip_sigma (stretch): sigma of the 40 samples, every corner | at most 4.5 mV (27 / 6) | 2.12 mV | 2.14 mV at ss_hot | the same |
| pg_restart_false: PG_RAW high while PG_EN is low or the rail under the trip | 0 | 0 | 0 at every corner | the same |
| header_drop: 20 mA, every segment on | at most 30 mV | 12.0 mV | 16.80 mV at ss_hot | extracted header in the macro; tt from the wake bench's drop_load_mv |
| header_drop_block: the same on the header alone | at most 30 mV (budget 20 mV) | - | 16.80 mV at ss_hot | extracted header, hood_header.toml |
| s0a_current: S0a alone into a grounded rail | at most 0.8 mA | 0.579 mA | 0.710 mA at ff_hot | extracted header, hood_header.toml |
| iq: enabled, unloaded, logic on kit cells | at most 20 uA | 12.75 uA: core 2.62, logic 10.13 | tt only | extracted blocks, the flow's final netlist of the logic; `signoff sim` on the tree of commit a263eb3 |
| sleep_tt: the whole macro asleep, QOD low, rail at 0 V, clock running | at most 0.5 uA | 0.397 uA | tt only | extracted blocks, the flow's final netlist of the logic; `signoff sim` on the tree of commit 3a19426 |
| sleep: the same at every corner | at most 10 uA | 0.397 uA | **missed**: 10.75 uA at ff_hot (pending) | the same |
| sleep_qod_tt: asleep with QOD high, the rail free on the discharge leg | at most 0.5 uA | 0.400 uA | tt only | the same |
| sleep_qod: the same at every corner | at most 10 uA | 0.400 uA | **missed**: 10.78 uA at ff_hot, rail 4.6 mV (pending) | the same |
| sleep_header: header into a 0 V rail, asleep | at most 8 uA | 0.049 uA | 7.18 uA at ff_hot | extracted header |
| clamp_leak (stretch): clamp leakage | at most 50 uA | 0.18 uA | 19.0 uA at ff_hot | extracted core; tt by signoff sim |
| model_wake: model against transistors, EN to pg_raw, QOD high | at most 10% | 0.13% | 0.17% at ss_cold | model against the transistors above |
| seq_bench: failed checks of the sequencer's bench (26 cases) | 0 | 0 | tt only | RTL and model |
| seq_reset: unknown outputs after reset | 0 | 0 | tt only | synthesised netlist in Icarus |
| seq_route: routing violations in the kit's flow | 0 | 0 | tt only | routed layout |
| seq_setup_slow, seq_hold_slow: slack, 5% derate | at least 0 | 9.280 ns, 0.340 ns | the flow's slow corner | routed layout with its parasitics |
| seq_setup_fast, seq_hold_fast: slack, 5% derate | at least 0 | 9.718 ns, 0.099 ns | the flow's fast corner | routed layout with its parasitics |
| mode_short to mode_powerup: failed checks of six mode changes | 0 | 0 each | tt only | extracted blocks (section 2.1) |
| qod_discharge: EN falling to the rail under 10% of VDD, QOD high | at most 3 us | 1.78 us | 1.99 us at ss_hot | extracted blocks (section 2.5) |
| qod_peak: the discharge leg's peak current, QOD high | at most 2 mA | 1.58 mA | 1.90 mA at ff_hot | the same |
| qod_charge (stretch): supply charge in the 100 ns after EN falls | goal 1 nC | 9.9 pC | 12.6 pC at ff_hot | the same |
| qod_wake_clamp, qod_wake_pg, qod_wake_ramp, qod_func: the wake rows from the discharged rail, QOD high | as wake_clamp, wake_pg, wake_ramp, func | 0.0147 mA, 3.54 us, 2.21 us, 0 | 0.0387 mA at ff_hot, 3.82 us at ss_hot, 2.10 to 2.42 us, 0 | the same |
| dis_leaf_current: the discharge's first leg alone, rail at 1.32 V | at most 2 mA | 1.739 mA | 1.895 mA at ff_hot | extracted leaf, hood_dis.toml |
| dis_leaf_current_both, dis_leaf_leg_match: both legs (CSEL high); the second over the first | at most 4 mA; 0.95 to 1.05 | 3.463 mA; 0.99 | 3.771 mA at ff_hot; 0.989 | the same |
| s0a_twin_current: S0a's twin alone into a grounded rail (CSEL high) | at most 0.8 mA | 0.585 mA | 0.703 mA at ff_hot | extracted header, hood_header.toml |
| csel_wake_clamp, csel_wake_pg, csel_wake_ramp, csel_func: the wake rows on a 2 nF lane, CSEL high, QOD high | as wake_clamp, wake_pg, wake_ramp, func | 0.0118 mA, 3.50 us, 2.18 us, 0 | 0.0325 mA at ff_hot, 3.78 us at ss_hot, 2.07 to 2.41 us, 0 | extracted blocks (section 2.6) |
| csel_discharge, csel_peak: the discharge on 2 nF, both legs | at most 3 us; at most 4 mA | 1.77 us; 3.14 mA | 1.99 us at ss_hot; 3.77 mA at ff_hot | the same |
| cdm_peak_2n: decap peak, 2 A CDM-like pulse, 2 nF lane | at most 2.8 V | 1.390 V | 1.617 V at ss_hot | the same |
| mode_csel_toggle: CSEL toggled twice in ON | 0 | 0 | tt only | the same |
| mode_rewake_qod, mode_powerup_qod, mode_qod_glitch, mode_qod_toggle: four mode changes with QOD high | 0 | 0 each | tt only | extracted blocks (section 2.1) |

header_drop_block and s0a_current are the header's own rows (signoff/hood_header.toml), pg_trip_block the power-good
block's (signoff/hood_pg.toml), dis_leaf_current the discharge leg's (signoff/hood_dis.toml) and cdm_macro the drawn
macro's (signoff/hood_macro.toml); sleep_tt, sleep, sleep_header, pg_restart_false, pg_trip_corners, pg_trip_sigma,
the qod and sleep_qod rows and the mode changes are rows of hood.toml beyond the specification.
The specification's 30 mV drop is met with the header alone held to 20 mV, so that its metal from the VDD pin to the
VDDG pin has 3 mV left. A hand estimate of that metal on the drawn macro, the header's own and the macro's rail
metal, gives 107 mohm at 105 C with the kit's typical values and 160 mohm with its high ones, against 0.15 ohm: 2.1 to
3.2 mV at 20 mA, so the header and its metal drop 18.9 to 20.0 mV at ss_hot (doc/design-notes.md, sections 9 and 11).
The tt figure of leak, whose row names ff_hot, is from `signoff sim signoff/hood.toml leak --corner tt` at commit
fd979a4 (0.184 uA; the bench holds neither the header nor the power-good block). The project's own rule script gives
LU.b 5.1 um at worst on the core, 7.7 um on the header, 5.4 um on the discharge leg and 11.6 um on the power-good
block and the macro (limit 20 um), no wide-metal spacing error on any, and each supply's labels on one piece of metal
in each; the kit's antenna deck, which signoff does not run, gives no marker on any of the five (`make rules`, same CI
run).

The figures beside the rows, from the same run of signoff/hood.toml:

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| wake lag_max_mv (rail less N_RC) | 152.3 | 83.6 | 171.9 | 95.4 |
| wake vng_peak_mv (clamp gate) | 58.2 | 0.4 | 108.0 | 1.6 |
| wake vstep_s1_mv (rail step at S1) | 72.7 | 66.3 | 66.9 | 82.4 |
| wake v_rail_en (idle rail when EN rises, QOD low), V | 0.031 | 0.470 | 0.003 | 0.244 |
| qod v_rail_en (the same, QOD high), mV | 0.035 | 0.60 | 0.0007 | 4.59 |
| wake iclamp_sleep_ua (clamp pin's peak as EN falls) | 396 | 173 | 208 | 560 |
| wake vng_sleep_mv (clamp gate's peak then) | 1.23 | 0.99 | 0.75 | 2.11 |
| sleep: logic, core (header), uA; the flow's final netlist, commit 3a19426 | 0.337, 0.060 (0.049) | 0.328, 0.731 (0.710) | 0.272, 0.003 (0.002) | 3.070, 7.681 (7.180) |
| pg_on t_pg_on_ns (PG_EN rising to PG_RAW settled) | 135.2 | 164.5 | 203.3 | 90.7 |
| pg_on i_off_na (comparator asleep) | 0.44 | 1.59 | 0.04 | 21.1 |
| model par_t_pg_rise (comparator delay on the wake-up's slope), ns | 185.0 | 223.5 | 220.8 | 158.5 |
| trip tdelay_ns (10 mV step over the trip at TAP, 40 samples), ns | 224.5 to 238.9 | 267.6 to 284.4 | 261.3 to 282.4 | 193.9 to 203.3 |
| cdm vdd_peak_v (floating VDD) | 1.169 | 1.439 | 1.232 | 1.230 |
| tlp vrail_110ns_v | 1.196 | 1.353 | 1.278 | 1.187 |
| tlp hold_ns (N_G above the 1.33 A level) | 112.0 | 111.7 | 111.8 | 111.9 |

At ff_hot and ss_hot the header's off-state leakage holds the idle rail above 10% of the supply when EN rises, so
the ramp there is timed from EN; with the divider at 1.22 Mohm it loads the idle rail less, which rises to 0.47 V at
ss_hot. At sleep the header's 90 um last stages turn its segments off within a nanosecond, and the gates' overlap
kicks the rail 7 to 12 mV over the supply, where it then floats on the decap: the clamp core's pin carries that edge
for about 0.1 ns as displacement current (iclamp_sleep_ua), while its gate rises by 2 mV at most. In both stress
benches N_G follows the rail until the pulse ends, so hold_ns is set by the pulse, not by the detector, and the rail
stays under 1.7 V, where the clamp carries the pulse with its gate near its drain. The extraction adds no metal
resistance; a hand estimate of the core's own rail and ground metal, about 77 mohm, adds some 0.15 V at 2 A
(doc/design-notes.md, section 6).

**Sleep and quiescent current.** While the lane sleeps the sequencer holds pg_en low, which switches the comparator's
bias off and holds PG_RAW low, and a kit clock gate that EN opens stops its free-running side. The whole macro asleep
(EN low, RST_N high, QOD low, the clock running, the rail held at 0 V, the sequencer as the macro places it, the flow's
final netlist on the kit's cells) draws 0.397 uA at tt and 10.75 uA at ff_hot, over the sleep row's 10 uA; the header's
7.18 uA is most of it, and the logic 3.07 uA (`signoff sim signoff/hood.toml sleep sleep_qod` on the tree of commit
3a19426). With QOD high and the rail free it draws 0.400 and 10.78 uA, the discharge leg holding the rail at 4.6 mV at
ff_hot. Asleep at ff_hot the flow's netlist of the logic, 191 cells with its clock tree and hold buffers, leaks 0.92 uA
more than Yosys's 138 cells did; both rows are on signoff/pending. The quick discharge's kit buffer and gate add 0.028
uA at ff_hot and the trickle's twins 0.086 uA. In ON the macro draws 12.75 uA at tt: the analog core 2.62 uA, of which
the divider, 1.22 Mohm, and the comparator draw about 2.2 uA, and the logic 10.13 uA. The iq bench simulates the logic
as the macro places it, the flow's final netlist on the kit's cells, without the routed block's wiring capacitance. The
wake gate's clock runs in ON, and in that netlist it drives, on every edge, eight sg13g2_buf_4 of the clock tree (two of
them delay buffers) and the clock pins of the synchronisers and of the state's clock gate. At the other corners the iq
bench gives 11.11 uA at ss_hot, 10.53 uA at ss_cold and 40.7 uA at ff_hot, where the clamp's own leakage on the powered
rail is 19.0 uA (`signoff sim signoff/hood.toml iq`, one corner a run, on the tree of commit a263eb3, outside CI for the
three); the 20 uA that the specification sets applies at tt alone.

### 2.1 Mode changes

The mode changes of the whole macro run at tt with the sequencer acting, each as a row of signoff/hood.toml that
counts its failed checks, the first six with QOD low and the last four with QOD high. The table below gives each
one's figures from the same signoff run; every row has 0 failures.

| Row | Case | Figures |
|---|---|---|
| mode_short | rail shorted by 0.1 ohm from before EN | TIMEOUT 10.10 us after EN; supply 1.56 mA (10 ns average) against the trickle's 1.68 mA; S1 to S3 never on |
| mode_load_ramp | 20 mA load from mid-ramp | rail held at 87 mV, S1 never on, TIMEOUT at 10.10 us; clamp 0.010 mA |
| mode_overload | 200 mA in ON | rail 1.061 V, 19 mV under the trip; FAULT 662 ns after the load (352 ns after pg_raw falls); header 212 mA for 659 ns |
| mode_short_on | 0.1 ohm short in ON | FAULT 462 ns after the short (357 ns after pg_raw falls); header 3.81 A at the instant the bench's ideal switch closes, then about 1 A at most (design notes section 9), over 0.1 A for 459 ns, 281 nC |
| mode_rewake | EN low in mid-ramp, high again 1 us later | rail 0.77 V at the second EN; PG 2.76 us after it; clamp 0.015 mA |
| mode_powerup | VDD from 0 in 1 us and in 20 ns, RST_N and EN low | rail 6.6 and 6.5 mV; clamp 1.1 and 82 uA; header gates trail VDD by 175 and 269 mV |
| mode_rewake_qod | mode_rewake with QOD high | the leg takes the rail to 0.21 V by the second EN; PG 3.40 us after it; clamp 0.015 mA |
| mode_powerup_qod | mode_powerup with QOD tied to VDD | rail 4.1 and 6.5 mV; header gates trail VDD by 175 and 269 mV |
| mode_qod_glitch | asleep with QOD high, four EN pulses of 15 to 35 ns, three across a rising clock edge | no segment on, dis_on high throughout, rail at most 0.04 mV |
| mode_qod_toggle | a wake-up from the discharged rail, then QOD low and high twice in ON | PG held, dis_on low, rail at 1.200 V throughout |

### 2.2 Crossings

Each block's shortest bench was run once at the six crossings of the specification's ranges (slow and cold; fast
and hot at low supply; fast devices with slow passives, hot and cold; slow devices with fast passives, hot and cold)
by `make crossings`, outside CI, on the three drawn blocks at commit c6f178e's tree. Every row those benches measure
was met at every crossing; doc/crossings.rst holds every figure. The worst were cdm_peak 1.651 V and tlp_peak 1.444 V
(ss, 1.08 V, 105 C, bcs), header_drop 16.80 mV (the same), wake_clamp 0.042 mA (ff, 1.32 V, 105 C, wcs), wake_pg
3.78 us (ss, 1.08 V, 0 C, wcs), wake_ramp 2.07 to 2.60 us, and lag_max_mv 219 (ff, 1.32 V, 0 C, wcs), where N_G peaks
at 63 mV; pg_restart_false is 0 at every crossing.

### 2.3 Planted faults

Eleven faults are planted, each a patch that signoff applies to a copy of the project, and all eleven are caught. A
fault in a drawn block patches its layout script and its schematic together, and its build redraws the block. In
hood.toml, tests/faults/header_well_on_rail.patch ties the main segments' n-well to the gated rail: the well diodes then
carry 1.58 A into a shorted rail and mode_short fails (4 failed checks); tests/faults/seq_loss_filter_short.patch makes
the sequencer's loss filter count one sample short, which seq_bench catches (21 failed checks);
tests/faults/seq_dis_ungated.patch drives dis_on from QOD alone, not gated by the run flop, so that the leg would pull
on the rail while the header drives it, which seq_bench catches (1509 failed checks);
tests/faults/pg_switch_gate_inverted.patch draws the comparator's bias switch with its gate on PG_EN in place of its
inverse, so the bias resistor conducts while the lane sleeps and sleep_tt catches it (0.73 uA at tt). In
hood_header.toml, tests/faults/trickle_ballast_half.patch draws S0a's ballast at half its length, and s0a_current reads
0.85 to 1.34 mA against 0.8 mA; tests/faults/twin_gate_on_base_driver.patch ties the gate of S0a's twin to S0a's driver,
so that CSEL selects nothing, and s0a_current reads 0.91 to 1.41 mA with CSEL low;
tests/faults/header_gate_off_driver.patch stops one segment's gate spine short of its driver, which LVS finds. In
hood_esd.toml, tests/faults/clamp_row_off_gate_bus.patch leaves one row of clamp fingers off the gate bus, which LVS
finds. In hood_pg.toml, tests/faults/pg_tap_wrong_unit.patch draws TAP one divider unit down, which LVS finds. In
hood_dis.toml, tests/faults/dis_ballast_shorted.patch draws the leg's VDDG bar from the ballast's lower head, across the
ballast, in its layout script and schematic together, and dis_leaf_current reads 10.4 to 24.9 mA against 2 mA. In
hood_macro.toml, tests/faults/macro_rail_on_vss_plate.patch places the macro's VDDG plate over the clamp core by the
core's VSS plate in place of its VDDG_ESD plate, which shorts the rail to VSS, and LVS finds it.

### 2.4 Model, sequencer and datasheet

The real-number model, model/hood_rnm.sv, takes its parameters from block runs at each corner (benches/model/run.tcl)
and agrees with the transistors on the wake-up time, EN to pg_raw's first rise, within 0.17% at every corner, both with
QOD high and so from the discharged rail; the discharge leg is in it, a resistor fitted from the extracted leg. With QOD
low, from the idle rail that the header's and the clamp's leakages balance, it was within 1.93% (ff_hot), its clamp
leakage at a zero gate 11 to 19% low (doc/datasheet.rst, section 11). The comparator's restart from PG_EN is fitted too
(T_CMP_ON, from benches/model/cmp_on.sp). The sequencer's bench, tb/hood_seq_tb.sv, runs 26 cases around the RTL and the
model, dis_on in every state among them; its reset test runs the synthesised netlist on the kit's cell models;
flow/hood_seq_flow.tcl takes it through the kit's stock OpenROAD flow to a routed 114.7 x 114.7 um layout, its pins
fixed where the macro's wires meet them (flow/hood_seq_pins.tcl). The whole drawn macro's wake-up at tt, run once
outside CI on its extraction with the sequencer as the routed kit cells, gives EN to PG 3.498 us and the ramp 2.243 us
against the rows' 3.499 and 2.240 us, and EN to pg_raw 2.716 us against the model's 2.708 us (doc/datasheet.rst, section
5; that run, at commit 88db9f5's tree, predates the quick discharge). doc/datasheet.rst holds the figures at every
corner, the detector's time constant and lag window, the trip histogram and the curves (doc/wake.png, cdm.png, tlp.png,
qod.png, trip.png), and the limits of the figures.

### 2.5 Quick output discharge

With QOD tied high, the sequencer's dis_on turns on the discharge leg hood_dis whenever EN or RST_N is low: an rppd
ballast of 744 ohm at tt on the rail side of a 40/0.13 um NMOS switch, driven by a kit buffer on VDD. The ballast bounds
the leg's current, so no break-before-make is needed as the header turns off; dis_on falls with the run flop a cycle
before S0a, and can't rise in ON or FAULT. The qod bench runs the wake bench with QOD high, so its wake-up starts from
the discharged rail, and then times the discharge after EN falls; sleep_qod runs the sleep bench with the rail free.
Its figures from the CI run at commit 28a1d0a, all rows met then; the sleep_qod row is from the run that names its
commit, and is now missed at ff_hot:

| Figure, QOD high | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| EN falling to the rail under 10% of VDD (qod_discharge, at most 3 us), us | 1.78 | 1.99 | 1.95 | 1.63 |
| the leg's peak current (qod_peak, at most 2 mA), mA | 1.58 | 1.27 | 1.30 | 1.90 |
| supply charge in the 100 ns after EN falls (qod_charge, goal 1 nC), pC | 9.9 | 8.5 | 8.1 | 12.6 |
| EN to PG from the discharged rail (qod_wake_pg), us | 3.54 | 3.82 | 3.74 | 3.38 |
| ramp (qod_wake_ramp), us | 2.21 | 2.42 | 2.38 | 2.10 |
| clamp current in the wake-up (qod_wake_clamp), mA | 0.0147 | 0.0087 | 0.0116 | 0.0387 |
| sleep current, rail free (sleep_qod), uA; the rail, mV; commit 3a19426 | 0.400; 0.037 | 1.058; 0.60 | 0.276; 0.0018 | 10.782 (missed); 4.61 |

From the discharged rail the wake-up at ff_hot crosses the low-rail region, and the detector's lag window to the trigger
PMOS's threshold is 187 mV there, 13 mV short of the design's 0.2 V budget (no row; the clamp's gate peaks at 37.6 mV);
it is recorded in signoff/pending's notes. The wake rows hold for CLK from 20 to 33 MHz: at 20 MHz EN to PG is 4.17 us
at worst (ss_hot, QOD high) and the ramp 2.58 us at most, at 33 MHz the ramp 1.95 us at least (ff_hot, QOD high)
(doc/datasheet.rst, section 5.2).

![Quick discharge](doc/qod.png)

### 2.6 Lane decap select

With CSEL tied high for a 2 nF lane, the trickle cell's twins of S0a and S0b turn on with their bases, each through its
own driver (a NAND2 of its base's enable and CSEL first), an L = 0.3 um switch and its own ballast, so the rail rises at
the 1 nF rate; the discharge's second leg turns on with the first, so each nF has its own 2 mA leg. CSEL reaches no
logic. On 2 nF with CSEL high every wake row holds at every corner, within a few percent of the 1 nF lane's figures,
and the decap under the CDM-like pulse peaks lower (doc/datasheet.rst, section 5.3, with both settings side by side).
Mis-set pins, run outside CI, are misuse: CSEL high on 1 nF takes the ramp to 1.36 us at ff_hot, under the 1.5 us row,
the clamp still at 0.038 mA; CSEL low on 2 nF takes the ramp to 3.5 to 4.2 us and EN to PG to 5.0 to 5.9 us, over
their rows, short of the timeout.

![Wake-up on 2 nF](doc/wake2n.png)

### 2.7 CI

CI on a clean clone (`bash .ci/run`, empty HOME, 8 cores) builds everything and runs `make test`: the known-answer
tests, the rule script and the kit's antenna deck, and `signoff run` on the six configurations side by side. The run
at commit 28a1d0a, whose figures the tables above give, took 977 s, over the 15 minutes CI is held to; the model bench
then dropped its two extra transistor wake-ups (design notes, section 13), and CI at commit 4bf5a65 took
802 s with every row's figure the same. Since its iq bench runs the flow's final netlist of the logic, CI takes longer:
at commit dd0ade6 it took 975 s, past those 15 minutes and within the specification's 30, with the iq bench's logic
run, 616 s, as its critical path. Its figures of hood.toml, the worst over each row's corners, equalled those of
commit 28a1d0a but iq, 12.75 uA at tt.
Once the sleep benches also simulated the flow's final netlist, CI at commit 17777c4 took 995 s and gave SIGNOFF OPEN
for hood.toml, its two open rows sleep (10.751 uA) and sleep_qod (10.782 uA) at ff_hot, both on signoff/pending, and
SIGNOFF PASS for the other five configurations.

## 3. The current-bounded wake-up

A normal wake-up looks like an ESD edge to the clamp's RC detector, and the detector is least able to hold the clamp
off while the rail is low, where the ramp is steepest and the trigger inverter is subthreshold. HOOD therefore
starts the ramp on one trickle segment, S0a, whose rppd ballast passes at most 0.8 mA into a grounded rail at every
corner. Should the clamp turn on, the rail falls, the detector's lag reverses and the inverter pulls the clamp gate
back, so for the first 25 cycles the clamp can divert at most what S0a supplies. A second trickle segment, S0b, joins
25 cycles later by count alone, whatever the rail, which in a normal wake-up is then past about 0.5 V; from then on a
held rail meets both trickle segments (1.68 mA into a short at tt, mode_short). In every wake-up the detector keeps
the clamp's gate low and its current far under 1 mA. The three main segments wait until power-good has held for four
clock cycles, so a shorted or loaded rail never meets the 7.86 mm of main header.

## 4. Ports

| Port | Kind | Description |
|---|---|---|
| VDD, VSS | supply | always-on supply, 1.08 to 1.32 V, 0 to 105 C |
| VDDG | gated supply | lane rail, header output and divider input |
| VDDG_ESD | gated supply | the clamp core's rail pin, joined to VDDG by the macro's rail metal; a pin of the benches' level hood only |
| VREF | analog in | reference, 0.9 x 0.6 x VDD through 10 kohm |
| CLK | in | 25 MHz clock; the wake rows hold from 20 to 33 MHz |
| RST_N, EN | in | asynchronous active-low reset; wake request |
| QOD | in, static | quick output discharge, tied by the SoC: high discharges the rail whenever EN or RST_N is low; low leaves it floating |
| CSEL | in, static | lane decap select, tied by the SoC: low for a 1 nF lane decap, high for 2 nF (the trickle's twins and the discharge's second leg) |
| PG | out | power-good, registered |
| TIMEOUT | out | fault: no power-good 250 cycles after S0a turns on (10.1 us after EN), or power-good lost 8 cycles after S1; every segment off, held until EN falls |

## 5. Use

Build everything from source (xschem netlists, the d_cosim module, the synthesised sequencer, the layouts and
extractions of the clamp core and the header, the power-good block's and the discharge leg's layouts, and the whole
macro with the sequencer's routed block, its GDS and LEF) and run the main bench, the sequenced wake-up, at the typical
corner:

```
make && make sim BENCH=wake CORNER=tt
```

Run the tests of the benches' measurements, of the model's fits, of the sequencer bench's driver and of the antenna
check, the schematic generator's check, the rule script and the kit's antenna deck on the four drawn blocks and the
whole macro, and then the whole sign-off of the six configurations, the macro's benches, the clamp core's, the
header's, the power-good block's, the discharge leg's and the drawn macro's (`make test` is what CI runs, through
`.ci/run`):

```
make test
```

Some parts run on their own too: `make seqtb` (the sequencer's bench and reset test), `make flow` (the sequencer
through the kit's OpenROAD flow, into build/flow), `make sim BENCH=model CORNER=ss_hot` (the model against the
transistors at one corner). Outside CI, `make crossings` runs the crossings and rewrites doc/crossings.rst, `make
plots` redraws the datasheet's curves from its own bench runs (it installs gnuplot from Debian when it is missing),
`make layout-png` redraws the layout pictures, `make header-l` runs one main segment at four gate lengths for the
design notes' table of drop against off-state current, and `signoff sim sweeps/macro_wake.toml wake_macro --corner tt
--out build/macro_wake` runs the wake bench on the whole extracted macro, its sequencer as the routed kit cells.

The project needs the kit ihp-sg13g2 under `$PDK_ROOT`, xschem, ngspice 45 with its Icarus bridge (ivlng), Icarus
Verilog, Yosys, Magic, KLayout, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Tcl and `signoff`, the
project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
