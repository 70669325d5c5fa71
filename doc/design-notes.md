# HOOD design notes

Each entry is a design failure met while building HOOD: what failed, its cause and its fix. Figures are from the
schematic, or from the extracted clamp core where the entry says so, in the runs named.

## 1. Trigger inverter

**hold_ns had nothing to find.** The first definition of hold_ns took the gate voltage that carries 1.33 A with the
clamp's drain tied to its gate. The 50 ohm source delivers only 1.31 A into a rail near 1.13 V, so N_G sits at or a
few millivolts under that level for the whole pulse, and the measure failed or fired at random. The gate level is
now taken against a 3.0 V drain (the row's limit), from a copy of hood_clamp in the tlp deck at the same corner:
below it the rail must pass 3.0 V to carry the pulse.

**A balanced NMOS lifted N_G at a low rail.** With the 200 um PMOS fixed, a 15 to 20 um minimum-length NMOS let N_G
rise to about 0.3 V for a 0.15 V lag with the rail at 0.3 V (ff_hot). A long-channel NMOS of this kit conducts 10 to
30 times more per um at a gate of 0.15 V and less in strong inversion, so 60/1.5 um holds N_G at 38 mV there while
the switching point stays at 0.61 (ss_cold) to 0.70 (ff_hot) of a 2 V rail.

## 2. Power-good comparator

**k = 4/5 left the OTA without headroom.** With a mirror of W/L = 1 the top of the NMOS pair's input range was
0.64 V at ss_hot against a trip level of 0.778 V. The divider ratio is now 3/5 and the mirror W/L = 4, which leaves
at least 233 mV below and 312 mV above the trip level at every corner.

**The OTA's gain is only 25 to 35.** Longer input devices did not raise it, since the long NMOS have an output
Early voltage near 1.4 V at a low drain-source voltage. The first output inverter switched 46 to 132 mV under the
mirror's balance voltage, which put +5.7 mV (tt) and +9.3 mV (ff_hot) on the trip. The inverter is now sized so that
its threshold sits 6 to 42 mV under the balance at every corner, under 1.7 mV at the input.

**A weaker inverter was too slow.** A 1/0.5 um PMOS with a 0.15/16 um NMOS halved the current after the trip, but the
delay at 10 mV of overdrive rose to 177 ns at ss_hot against a 200 ns budget. It was reverted.

**The comparator now sleeps with the lane, on a third of the current.** The divider is five equal rppd units of about
248 kohm (1.22 Mohm), the tail 0.77 uA at tt from a 2.78 Mohm bias resistor, and the output a second gain stage, a
1.5/1 um PMOS against a sink mirrored from the bias, followed by two inverters; the input pair and mirror keep their
sizes and so their mismatch. Divider and comparator draw 2.20 uA at tt in ON (6.18 uA before), 1.72 to 2.79 uA over
the corners. PG_EN low opens the bias resistor at MS, holds the bias node low (tail and sink off), the OTA's output
high and the second stage's output low, so PG_RAW is driven low whatever TAP is: asleep the cell draws 0.45 nA at tt
and 21 nA at ff_hot with the rail at 0.95 VDD, and PG_RAW stays within 14 uV of VSS (pg_on bench, `signoff sim` with
it at the four corners). The trip over 40 samples: mean, sigma and worst 0.83, 2.30 and 5.70 mV at tt, -0.27, 2.31
and -5.69 at ss_hot, 0.11, 2.29 and -5.33 at ss_cold, 1.62, 2.31 and 6.67 at ff_hot (`signoff sim
signoff/hood.toml trip --corner tt,ss_hot,ss_cold,ff_hot --samples 40`), so six sigma about the mean stays inside
27 mV at every corner. The delay on the wake-up's slope is 131 to 186 ns (cmp_delay.sp at the slopes of the model's
wake-up), the restart from PG_EN 40 to 83 ns. All of these are on the schematic.

**A bias switch at the foot of the bias resistor made PG_RAW glitch.** With an NMOS switch between the resistor and
the bias node, the charge held on the resistor's own capacitance (about 0.2 pF at each end in the kit's model) lifted
the node to 0.6 V on enable. The tail went into strong inversion, the mirror diode lagged and the OTA's output fell
to 0.70 V, so PG_RAW rose to 0.42 V at ff_hot with the rail at 0.85 VDD, under the trip.

**A bias switch at the top of the bias resistor was too slow.** With the resistor discharged while asleep, the bias
node charged through it into its own capacitance, and the restart took 233 ns at ss_cold. The switch now sits three
quarters of the way down: the upper part's lower end holds VDD while asleep, and sharing that charge with the lower
part lifts the bias node close to its operating point at once. The restart takes 40 to 83 ns with no glitch, and
158 ns at ss_cold after only 100 ns asleep.

**The output inverter drew current in ON.** With PG_RAW high, the OTA's output sits at the tail node (0.45 V at tt,
0.6 V at ff_hot), and the inverter's 0.15/8 um NMOS conducted 0.24 uA at tt and 0.68 uA at ff_hot. It is now a sink
mirrored from the bias (0.14 uA at tt), which scales with the tail, so the PMOS against it switches at the mirror's
balance at every corner; at W/L 1.5 the trip's systematic part on the slow ramp is -0.4 to +1.4 mV, against +0.6 to
+2.6 mV at W/L 1.

**The sink alone made PG_RAW slow to fall.** It discharged PG_RAW's 20 fF route and the sequencer's input with 0.06 to
0.2 uA, which took 250 to 390 ns at 50 mV under the trip. Two inverters now drive PG_RAW, and the fall takes 149 to
170 ns.

**Most of the delay is TAP's lag.** On the wake-up's slope the divider's own capacitance (46 fF of rppd a unit) lags
TAP by 30 to 37 ns, and with the comparator's input by 59 to 90 ns, since the pair's gate-drain capacitance is
multiplied by the OTA's gain near the balance. A 1.54 Mohm divider added 25 ns at every corner for 0.2 uA saved, so
the divider is 1.22 Mohm.

**Longer logic devices leaked more.** At L = 0.5 um the PG_EN inverter and the output inverters raised the sleep
current at ff_hot from 46 to 51 nA, so they stay at 0.13 um; drawing the bias mirror narrow at L = 4 um cut the tail's
leakage from 26 to 9.6 nA.

## 3. Header

**The idle rail does not sit at 0 V at hot corners.** The 4 mm header at L = 0.13 um leaks 25 uA at ff_hot and
0.55 uA at ss_hot with its gates at VDD, against the clamp's leakage and the divider's 3.5 uA. In the wake runs the
rail stands at 0.75 V (ff_hot) and 0.14 V (ss_hot) when EN rises, above the 10% point, so t_ramp_us is timed from EN
there. No row limits the off-state leakage. A longer header channel or a rail discharge in OFF would bring the idle
rail down, and is left for the corner work. Since the main segments moved to L = 0.3 um (section 9) the rail stands
at 0.21 V (ff_hot) and 0.19 V (ss_hot) when EN rises (wake, `signoff sim signoff/hood.toml wake --corner
tt,ss_hot,ss_cold,ff_hot`, extracted header and core).

**Iq is over 20 uA at ff_hot.** The iq bench run at the other corners (`signoff sim signoff/hood.toml iq --corner
ff_hot,ss_hot,ss_cold`, outside CI, on the header drawn at L = 0.3 um) gives 7.44 uA at ss_hot, 6.76 uA at ss_cold
and 35.2 uA at ff_hot, with the logic at 2.00, 1.96 and 4.57 uA. At ff_hot the clamp's own 19 uA of leakage (leak
bench) is most of it, and the header's re-sized drivers add about 2.5 uA against the 32.7 uA of the 4 mm header at
L = 0.13 um. The iq row names the typical corner alone, where the macro draws 8.85 uA, so no row is missed. A longer
or narrower clamp would cut the leakage, and is weighed against the cdm margin in the corner work.

## 4. Sequencer

**A hold race into the gated flops.** In the synthesised netlist on the kit's cells (tt) the gated clock reached its
flops 256 ps after CLK, while a rising-edge pg_raw synchroniser's output moved 264 ps after CLK, so the hold margin
into the gated state was near zero with no clock tree to balance the two. The pg_raw synchroniser now runs on the
falling edge and its output settles about 20 ns before the gated edge. The cost is one clock inverter, about 0.3 uA.

**Too many flops clocked in ON.** A free-running pg_raw filter would have kept 8 flops clocked in ON. The filter now
sits behind the clock gate, and the gate opens on the first low pg_raw sample in ON, so the filter still sees every
low sample while only the 4 synchroniser flops, the gate's latch and one inverter are clocked. The logic then draws
2.25 uA idle in ON (iq, tt). PG also sits behind the gate, since it changes only on the way to FAULT.

**Icarus and SystemVerilog.** Icarus rejects `inside`, so the ordered state encoding is compared by range. A bench
that drives rst_n and en low in their declarations at time 0 can miss the asynchronous clear and leave the outputs
unknown until the first edge, so a reset test must drive its inputs after time 0.

**The d_cosim bridges drove fixed levels.** A dac_bridge's high level is a number, {vdd}, so with the bridges
driving the pins PG and TIMEOUT directly the outputs did not follow the macro's own VDD in the benches that let it
float (cdm, tlp) or ramp (mode_powerup). Every output of the cosimulated sequencer now reaches the macro's nets
through a kit buffer (sg13g2_buf_1) on VDD and VSS, as the synthesised sequencer's flops would drive them; the
segment outputs pass hood_core's kit buffers after these. Each stress bench was run at tt before and after
(`signoff sim signoff/hood.toml BENCH --corner tt`, extracted core, the rest schematic): cdm vdecap_peak_v 1.40151 V
and tlp vrail_peak_v 1.19614 V unchanged; vdd_peak_v 1.15657 to 1.15642 V (cdm) and 1.04488 to 1.04481 V (tlp);
wake t_pg_us 3.41892 to 3.41914 and iclamp_peak_ma 0.01533 to 0.01532. In mode_powerup the outputs now rise with the
supply to 0.19 V (1 us ramp) and 0.30 V (20 ns ramp) before the buffers' NMOS holds them, under the bench's half-supply
threshold; before, they sat at 0 V, which no CMOS output does. The header gates' lag behind VDD grew from 216 to 228 mV
and from 333 to 351 mV, through the second buffer, and the rail's peak from 3.07 to 3.15 mV; mode_powerup still has
0 failures.

**pg_en and the logic asleep.** The sequencer has a ninth output, pg_en, a flop on the gated clock (pg_en <= state_next
!= OFF), so it rises with S0a, stays high in every state that reads pg_raw and in FAULT, and clears at once with
everything else when EN or RST_N falls. The free-running side now runs on a second kit clock gate, the wake gate
(sg13g2_lgcp_1 on CLK, its GATE EN and RST_N): its latch takes EN with no flop between, so its output carries only
whole high phases, its first rise is CLK's first rise after EN, and S0a still comes on the third clock edge after EN
at every phase (seqtb en_after_idle). While the lane sleeps it holds the clock low, so the run flops, the pg_raw
synchroniser and the state's clock gate stop. seqtb has 23 cases, 6 of them new: pg_en in every state, EN toggled in
each state, a wake from a stopped clock in four orders, 160 EN pulses of 1 to 39 ns at random phases from a fixed
seed while asleep, RST_N in each state, and a re-wake on the model; the reset test's fifth run has the clock stopped
high from power-up. The flow routes with 0 violations and slacks of 9.311 and 0.325 ns (slow) and 9.726 and 0.095 ns
(fast), and its timing sessions stop if no timed path reaches the wake gate's enable. The sleeping logic draws
0.33 uA at tt (2.24 before) and 2.14 uA at ff_hot (4.31); of the 0.33 uA, 0.31 is the wake gate's own clock input.
In ON the logic draws 3.33 uA in place of 2.25: the wake gate now drives the run flops, the synchroniser and the state's
clock gate from VDD, whose clock pins the bench's clock buffer drove before.

**A latch with an OR gate had two operating points.** The first wake gate was CLK ORed with a kit latch's output on
the gated clock. It drew 0.024 uA asleep, passed seqtb and routed, but with CLK and EN low it has two stable states,
and ngspice's operating point settled between them (0.6 V, 118 uA); the sleep run recovered at the first clock edge,
the iq logic run stopped. The kit's clock gate replaced it.

**The model's wake-up stuck unknown once the clock stopped.** model/hood_rnm_wake.sv set RST_N and EN low in their
declarations, so no clear edge came, and with the clock stopped in reset nothing else cleared the run flops. Both are
now driven low at 0.5 ns; the model's figures are unchanged.

## 5. Benches

**The iq transient stopped on the clock.** With the bench clock fed to a kit buffer through 50 ohm, the transient
failed with 'timestep too small' at the buffer's internal node, at reltol 1e-4 and 1e-3, gear and trapezoidal alike.
The series resistor and the buffer's gate form a time constant well under a picosecond. The clock, reset and enable
now reach the logic through kit buffers alone, from 100 ps source edges, and the run goes through at reltol 1e-4
with gear. It is the longest run of the sign-off, about 21 minutes for 5 us, since every cell of the sequencer is
simulated on its PSP transistors.

**Comparisons in ngspice's control language.** In a `let`, `a > b` is taken as an output redirection: the run wrote
a file named after the right-hand side and the figure was empty. The measurement files use `gt` and `lt`. A
`.csparam` named vdd is hidden by the node vector v(vdd) of the transient, so the supply is passed as vnom.

**The iq bench set the length of CI.** At tt it ran 1136 s (`signoff sim signoff/hood.toml iq --corner tt`, with up
to three other runs beside it), about 50 ms for each of some 23,000 time points of 2,700 PSP transistors. Its
`.tran 0.5n` print step also capped ngspice's time step at 0.5 ns. With a 5 ns print step the step grows between
clock edges and the error control still resolves each edge: the same run took 720 s and gave iq_ua 8.7004 and
iq_logic_ua 2.2486 against 8.7012 and 2.2495. Two other ways were tried and not taken. Relaxing reltol to 1e-3 in
the deck halved the time again (342 s) but moved iq_logic_ua by 3.6%. Starting the rail charged by `.ic`, to skip
the ramp, stopped the transient with 'timestep too small' at the clock buffer 60 ns after enable.

**The iq bench now runs in two halves, side by side.** The whole macro on transistors still took 952 s at tt once the
header was drawn at L = 0.3 um (the deck benches/iq.sp of commit feae474, `signoff sim signoff/hood.toml iq --corner
tt`), and it set CI's length. The quantity is unchanged: the enabled, unloaded macro in ON, its logic on the kit's
cells. The analog core is woken by the sequencer in d_cosim (benches/iq/core.sp, its buffers on a supply not
counted), and the synthesised sequencer is woken alone, loaded by the core's input buffers (benches/iq/logic.sp);
benches/iq/run.tcl runs both at once, one thread each, and adds their currents. Both average whole clock cycles by
integrating the charge, since `meas avg` runs a step past its window and read 2.5% high over a few clock edges.

| Run, at tt | iq_ua | core | logic | Wall time |
|---|---|---|---|---|
| Whole macro, one deck (benches/iq.sp, commit feae474) | 8.8604 | 6.6117 | 2.2487 | 952 s |
| Two halves (benches/iq/run.tcl, same command on this tree) | 8.8540 | 6.5998 | 2.2542 | 265 s (core 34 s, logic 254 s) |
| Two halves, the comparator at a third of its current and the wake gate (CI at commit 13ca559) | 5.9504 | 2.6196 | 3.3308 | 339 s in CI |

The two agree within 0.07%. The logic's run uses KLU, which took 312 s in place of 409 s with ngspice's own solver
for the same figure within 0.06%, and a 1 ns print step: at 5 ns the core's run stopped with 'timestep too small' at a
clock edge at ss_hot. At ff_hot the split bench reads 35.2 uA (core 30.6, logic 4.6), over the 20 uA that the
specification sets at tt only; the re-sized drivers leak about 2.5 uA of it.

**The iq bench ran the sequencer before clock-tree synthesis.** benches/iq/logic.sp included build/syn/hood_seq.spice,
Yosys's netlist, while hood_macro places the flow's final netlist, build/macro/hood_seq.spice, with its clock tree and
hold buffers. The wake gate's clock runs in ON, and in the final netlist it drives, on every edge, eight sg13g2_buf_4
(clkbuf_0_wclk, clkbuf_1_0__f_wclk, delaybuf_0_clk, delaybuf_1_clk, clkbuf_regs_0_clk, clkbuf_0_wclk_regs and its
two leaves), a dummy load (clkload0, an sg13g2_buf_1) and the clock pins of the synchronisers and of the state's clock
gate. So the row read 5.95 uA at tt (logic 3.33) for a logic that is not the macro's; it held, but on a figure that
was not the macro's. The fix is in the bench alone: the deck includes the final netlist, wired in its pin order,
which run.tcl checks. The same deck at tt on both netlists, at the sign-off's reltol 1e-4: 3.331 uA before clock-tree
synthesis, 10.087 uA on the final netlist. The 6.8 uA between them is the clock network, by reasoning and not by a
run of its own: the hold buffers sit on paths whose inputs stay still in ON.

The final netlist's run took 908 s at tt with another run beside it, past the bench's 10-minute time-out, and would
have set CI's length. Its tolerance, at tt on the final netlist (plain ngspice runs of the deck in one folder, two or
three side by side on 8 cores):

| reltol | iq_logic_ua | Against 3e-5 | Wall time |
|---|---|---|---|
| 3e-5 | 10.0844 | - | 1024 s |
| 1e-4, the sign-off's | 10.0872 | +0.03% | 908 s |
| 3e-4 | 10.1253 | +0.41% | 485 s |
| 1e-3 | 10.2624 | +1.77% | 284 s |

The logic deck now runs at reltol 3e-4, 0.4% high against a 20 uA row that it meets at 12.75 uA, and the bench's
time-out is 20 minutes. With it, `signoff sim signoff/hood.toml iq` on the tree of commit a263eb3, one corner a run,
four side by side, gives in uA:

| Corner | iq_ua | Core | Logic | Logic's run |
|---|---|---|---|---|
| tt | 12.749 | 2.624 | 10.125 | 448 s |
| ss_hot | 11.114 | 2.312 | 8.802 | 409 s |
| ss_cold | 10.532 | 1.771 | 8.761 | 482 s |
| ff_hot | 40.739 | 25.725 | 15.014 | 414 s |

The bench still leaves out the routed block's wiring capacitance, so the drawn macro draws somewhat more than it
reads; no run of the whole extracted macro in ON is part of the sign-off.

**The sleep benches had the same fault, and it hid two missed rows.** benches/sleep_circuit.spice, which sleep.sp and
sleep_qod.sp include, also took Yosys's netlist. On the flow's final netlist, wired in its order, the same benches give
in uA (`signoff sim signoff/hood.toml sleep sleep_qod --corner tt,ss_hot,ss_cold,ff_hot` on the tree of commit 3a19426;
the earlier figures from CI at commit 28a1d0a):

| Corner | sleep_ua | Logic, final netlist | Logic, Yosys's | sleep_qod |
|---|---|---|---|---|
| tt | 0.397 | 0.337 | 0.327 | 0.400 |
| ss_hot | 1.059 | 0.328 | 0.308 | 1.058 |
| ss_cold | 0.275 | 0.272 | 0.270 | 0.276 |
| ff_hot | 10.751 | 3.070 | 2.155 | 10.782 |

At tt the rows keep their 0.5 uA. At ff_hot both rows miss their 10 uA. The flow's netlist has 191 cells against
Yosys's 138; among them are 13 sg13g2_buf_4 of its clock tree, and 21 sg13g2_buf_1 and 2 delay cells of its hold repair.
Asleep their clock is stopped, and what they add is leakage: 0.92 uA at ff_hot. Both rows stand on signoff/pending with
these figures. No fix has been tried yet, so the rows have no recorded attempt.

The flow alone can't close it. An operating point of each kit cell alone at ff_hot (1.32 V, 105 C; a scratch deck of
plain ngspice, not committed) gives the leakage in nA with the input low and high: sg13g2_buf_4 39.6 and 25.2,
sg13g2_buf_1 11.2 and 9.8, sg13g2_dlygate4sd3_1 25.7 and 21.8. So the clock tree's 13 sg13g2_buf_4 leak about
0.42 uA and the hold repair's 23 cells about 0.27 uA. Without any of them the logic would still draw about 2.4 uA,
against 2.16 uA on Yosys's netlist: the flow runs a synthesis of its own and picks other cells (16 sg13g2_o21ai_1
against 5, for one). The macro would then draw
about 10.06 uA, still over the 10 uA. A fix needs a smaller clock tree and hold repair in the flow, and also a cut
elsewhere. The header's 7.18 uA into the rail is the largest share, and a longer L on the main segments would cut it
(`make header-l`).

**The sleep bench.** benches/sleep.sp holds the macro asleep from its operating point: EN low, RST_N high, the clock
running, the rail held at 0 V by a source that takes the header's off-state current, the sequencer synthesised on the
kit's cells on a supply of its own. With KLU the operating point failed every stepping and fell back to a transient
one that ran over 5 minutes at tt; with ngspice's own solver source stepping finds it, and the four corners take about
a minute on four cores. Figures in uA (`signoff sim signoff/hood.toml sleep`, extracted header and clamp
core, schematic power-good block):

| Corner | sleep_ua | Logic | Core | Header, into the rail |
|---|---|---|---|---|
| tt | 4.668 | 2.238 | 2.430 | 0.049 |
| ss_hot | 4.585 | 1.986 | 2.599 | 0.706 |
| ss_cold | 3.725 | 1.952 | 1.774 | 0.002 |
| ff_hot | 14.98 | 4.305 | 10.68 | 7.136 |

The header's share meets its 8 uA at every corner (row sleep_header). The whole figure then missed its goals of
0.5 uA at tt and 10 uA at ff_hot: the comparator and its bias drew 2.4 uA at tt and the free-running logic 2.2 uA
while the lane slept.

**The comparator and the logic asleep.** With pg_en switching the comparator's bias and the wake gate stopping the
logic's clock (sections 2 and 4), the same bench, now with the power-good block on a supply of its own, gives in uA
(CI on a clean clone at commit 13ca559):

| Corner | sleep_ua | Logic | Core | Header, into the rail | Power-good block |
|---|---|---|---|---|---|
| tt | 0.385 | 0.327 | 0.059 | 0.049 | 0.0005 |
| ss_hot | 1.034 | 0.308 | 0.726 | 0.706 | 0.0016 |
| ss_cold | 0.275 | 0.271 | 0.003 | 0.002 | 0.00005 |
| ff_hot | 9.722 | 2.138 | 7.584 | 7.136 | 0.021 |

Both goals are now rows, sleep_tt (at most 0.5 uA at tt) and sleep (at most 10 uA at every corner), and both are met;
ff_hot keeps 0.28 uA of margin, the header's leakage most of its figure. The bench builds the core from its parts, as
spice/hood.spice builds hood_core, so that the power-good block's supply can be read apart.

## 6. Clamp core layout

**The MIM generator refused the detector's capacitor.** The kit's cap_cmim generator stops at 30 um a side, and the
schematic had one 45 um square. The detector now has three 26 um units in parallel, in the schematic and the layout
alike (2028 against 2025 um2); with the extraction's wiring, tau_d moves by about 1%, which keeps it inside 200 to
250 ns at tt. The generator's `nx 3` left the units' plates unconnected; `ny 3` joins them, and the column is turned
into a row above the trigger.

**LVS found no rhigh.** Magic writes the rhigh without nSD (7/0) and EXTBlock (111/0), so the extraction saw no
resistor while DRC passed. layout/hood_esd.tcl appends both layers to the written GDS over the resistor's poly grown
by 0.18 um, as the kit's own rules draw them.

**Metal2 notches at the trigger PMOS.** The N_RC stub into the PMOS's lower gate strap left two notches against the
contact pads (M2.b). The pads are filled into one bar first.

**Magic's extraction slowed every bench twentyfold.** Magic writes each finger as a transistor of its own, 648 in the
core, and ngspice evaluates every one at each time point: the wake-up at four corners took some 10 minutes in place
of 35 s. layout/merge_fingers.tcl merges fingers that share all four nets, model, width and length into one
multi-finger device with the summed width, areas and perimeters, and hood.toml names that file as the core's
extraction, which signoff compares with the schematic and with Magic's capacitance. At tt the merged and per-finger
netlists gave cdm vdecap_peak_v 1.40151 and 1.40152 V, and wake iclamp_peak_ma 0.0153 and 0.0186, vng_peak_mv 54 and
63 (the per-finger wake run was made outside CI, in the layout's own folder). hood_esd.toml simulates Magic's
netlist as it is.

**The core's own row can't run over the corners.** The core alone has no supply, so benches/cdm_core.sp holds no
{vdd}, and signoff runs the locked row cdm_core over corners of different supplies only when the row's reason says
that the circuit has none. Only the lock's owner can add that reason. Until it did, a make target ran the bench at
each corner on its own (1.402 V at tt, 1.651 V at ss_hot, 1.528 V at ss_cold and 1.354 V at ff_hot) and the row stood
in signoff/pending. The lock now gives the reason, the copy in signoff/ carries it, and `signoff run
signoff/hood_esd.toml` judges cdm_core itself: 1.4016, 1.6514, 1.5281 and 1.3538 V (CI on a clean clone at commit
94161e1); the make target is gone.

**Rail and ground metal.** The extraction holds capacitance only, so the core's own metal resistance is estimated
by hand from the drawn layout, with the typical sheet and via values of the kit's Magic rules (Metal1 110, Metal2
to 5 88, TopMetal1 18 and TopMetal2 11 mohm/sq; contact 17, Via1 to 4 9, TopVia1 2.2, TopVia2 1.1 ohm each). The
table below gives the pieces of each net.

| Piece | Geometry | Drain net (mohm) | Source net (mohm) |
|---|---|---|---|
| TopMetal2 plate | 83.3 x 13.6 um, some 7 um of path | 0.9 | 0.9 |
| TopVia2 | 84 cuts | 13.1 | 13.1 |
| TopMetal1 straps | 7 of 4 um, 10 to 16 um of path | 3.5 | 1.7 |
| TopVia1 | 448 cuts | 4.9 | 4.9 |
| Via3 and Via4 | about 2,600 and 2,850 cuts | 3.8 | 3.5 |
| Via2 | 1,520 cuts | 5.9 | 5.9 |
| Metal1 and Metal2 columns | 0.26 and 0.2 um wide, 2.4 um | 0.9 | 0.9 |
| Via1 | about 3,500 cuts | 2.6 | 2.6 |
| Contacts | about 4,600 | 3.7 | 3.7 |
| Total | | 39 | 37 |

The two nets add about 77 mohm, which drops 0.15 V at 2 A and 0.10 V at 1.33 A; with the kit's high values it is
about 145 mohm and 0.29 V at 2 A. The cuts carry 85% of it. Added to the worst extracted figure, 1.65 V at ss_hot,
the decap would see about 1.94 V against the row's 2.8 V. The TopMetal1 straps carry at most about 36 mA per um of
width at 2 A.

## 7. Mode changes

**A 200 mA overload in ON trips by a hair at tt.** The header's on-resistance rises to 0.545 ohm at 200 mA, so the
rail settles at 1.0809 V, 0.9 mV above 0.9 VDD and some 1.6 mV under the comparator's own trip at tt; pg_raw then
takes 334 ns to fall, and only to 0.27 V. The bench (mode_overload) therefore takes either outcome inside the
specification's 27 mV trip window as right: a FAULT with the rail above it, or ON kept with the rail below it, is
counted as a failure. At ff_hot, with a lower on-resistance, the macro would stay in ON, which is correct, since no
row asks for an over-current trip.

**The supply current spikes at the turn-off.** In a wake-up into a shorted rail the supply peaks at 2.1 mA for about
0.1 ns when the drivers and kit buffers switch at FAULT, above the trickle's 1.68 mA bound, while the header passes
1.56 mA. mode_short holds the bound to the supply current averaged over 10 ns and prints the raw peak beside it.

**The header's gates trail VDD at power-up.** With RST_N and EN low the gates lag VDD by up to 216 mV for a 1 us
ramp and 333 mV for a 20 ns ramp (228 and 351 mV since the sequencer's outputs pass their own kit buffers, section 4), so the header conducts subthreshold and the rail rises 3 mV. The clamp draws 34 uA
for one time step at the corner of the 20 ns ramp and about 0.2 uA during it.


## 8. Model, sequencer bench and flow

**The model's clamp gate stayed at 1 mV.** With the trigger inverter as a static transfer curve the model gave N_G a
peak of about 1 mV in the wake-up at tt, against 54 mV on transistors, and its clamp current was the leakage alone.
On the extracted core the clamp gate's node holds 2.7 pF, of which about 1 pF couples it to the rail and 0.55 pF to
the detector node, so the ramp itself lifts N_G while the subthreshold inverter holds it weakly. The model now
carries the gate node's capacitance and both couplings, with the inverter's two transistors as EKV devices fitted to
the extracted core's block run; it gives 58 mV at tt (model bench).

**The model's idle rail at ff_hot was 55 mV high.** At ff_hot the idle rail stands where the header's off-state
leakage meets the clamp core's and the divider's currents. With the drain's barrier lowering linear in the drain
voltage, the EKV fits of the core's transistors could not follow their currents at low and high drain voltage at
once, and the model's idle rail stood at 808 mV against the transistors' 753 mV. The lowering now saturates past a
fitted drain voltage, and the model gives 764 mV; the wake-up time there agrees within 0.8%.

**The model's power-good could stick high.** The comparator was modelled with two transport delays, 103 ns to rise
and 55 ns to fall, so a rail that crossed the trip and fell back within about 48 ns scheduled the fall ahead of the
rise, and PG_RAW ended high with the rail under the trip. The sequencer's bench found it with a probe of a 20 ns
excursion. The delay is now inertial: PG_RAW takes a level only once the rail has held it for the delay.

**The router's checker counted markers that weren't there.** Run in the same OpenROAD session after the parasitic
extraction, drt::check_drc reported 721 markers on the routed sequencer; alone on the same layout it reports none.
flow/hood_seq_flow.tcl checks the routing in a session of its own, before the timing sessions.

**The flow failed once make test ran its two halves in parallel.** With `make -O -j2 tests signoff`, signoff's flow
bench inherited the parallel make's job server, and the flow's own make ran its goals finish and generate_abstract at
once: the floorplan stopped at once on a missing 2_1_floorplan.sdc, and the five flow rows gave no value (CI on a clean
clone at commit c5db07e). flow/hood_seq_flow.tcl now clears MAKEFLAGS and its kin before it calls the flow, and the
flow run with MAKEFLAGS=-j2 set routes with 0 violations and the same slacks as before.

## 9. Header at L = 0.3 um, drawn

**The header leaked most of the sleeping macro's current at ff_hot.** The 4 mm header at L = 0.13 um passed 26 uA
into a grounded rail at ff_hot with its gates at VDD, against a goal of 8 uA for the header's share of the sleep
current. At a fixed L, drop and off-state current trade through the width alone, so their product is what L buys. It
falls with L while drain-induced barrier lowering falls, and stops near L = 0.3 um. The table is `make header-l`
(sweeps/header_l.sp): one main segment of 2620 um in fingers of 10 um on the kit's PMOS model, 20/3 mA drawn from it
at ss_hot and its off-state current into a grounded rail at ff_hot, both scaled to three segments; the last column is
the off-state current of a header sized for the same 17 mV.

| L (um) | Drop at ss_hot (mV) | Off-state at ff_hot (uA) | Drop x off | Off-state at 17 mV (uA) |
|---|---|---|---|---|
| 0.13 | 7.48 | 50.19 | 375.5 | 22.09 |
| 0.20 | 11.57 | 12.25 | 141.8 | 8.34 |
| 0.30 | 16.81 | 6.91 | 116.2 | 6.84 |
| 0.40 | 21.95 | 5.28 | 116.0 | 6.82 |

L = 0.4 um buys nothing over 0.3 um and needs a third more gate and area, and L = 0.2 um misses 8 uA at any drop
that leaves the metal its share. The main segments are three of 2620 um at L = 0.3 um, 7.86 mm: 16.8 mV at ss_hot on
the extracted header alone (drop_header, signoff run of signoff/hood_header.toml), inside the 20 mV that leaves the
metal 3 mV, and 6.9 uA at ff_hot.

**Every driver stage was re-sized for a gate 4.5 times larger.** Each segment's gate holds some 7.3 pF at tt. The last
stage's PMOS grew from 20 to 90 um, so a fault still turns a segment off within about a nanosecond (the model bench's
fit at tt: 0.30 ns to the start of the edge and 0.34 ns for it), and the stages before it to 4 um (first PMOS) and
14 um (second NMOS), the fast path. The weak pull-down that turns a segment on is 2/2 um in place of 0.5/2 um, for an
edge of 72 ns at tt, so the rail's step at S1 stays at 75 to 91 mV over the four corners against 0.12 V (wake
vstep_s1_mv, same runs as section 3). The stages that only turn a segment on stay small, since they are off and leak
while the lane sleeps.

**The fast turn-off lifts the rail at sleep.** When EN falls, the 90 um PMOS lifts the header's gates in a fraction of a
nanosecond, and their overlap capacitance to the drains kicks the rail 7 to 12 mV over the supply in about 0.1 ns
(ff_hot the most), where it then floats on the decap. The clamp core's pin capacitance carries that edge: 0.56 mA for
about 0.1 ns at ff_hot, against 98 uA with the old header, while the clamp's gate rises by 2.1 mV (wake iclamp_sleep_ua
and vng_sleep_mv, with the wave read from the same ff_hot run). It is displacement current, not conduction, and
wake_clamp measures only the wake-up, so it is printed as a figure and given in the datasheet; a slower turn-off would
cut it, at the cost of the fault's response.

**The model bench could no longer run a segment alone.** Once the header is drawn, the netlist that the benches
simulate holds it as one flat extracted cell, with no hood_seg or hood_seg_trickle inside. The model bench now runs
the extracted header with one segment on and the rest held off: S1 for the main segments' on-current and edges, S0a
and S0b for the ballasts, and every segment off for the leakage and the rail capacitance. The leakage is the whole
header's, so a main segment carries a third of it in the model and the trickle's own term is gone; the trickle's
switches are 40 of the header's 7900 um and it leaks only when the main segments are off too. The model still agrees
with the transistors within 0.1% on the wake-up time at tt (model bench, `signoff sim signoff/hood.toml model
--corner tt`).

**The trickle's fit held the other segments' leakage.** Run inside the drawn header, S0a's table is its own current and
the off-state leakage of every segment held off beside it, which the model adds again apart. At ff_hot that is about 7
uA into a grounded rail and 3 uA with 20 mV across, a quarter of what S0a's table then holds: the ballast fit's worst
error was 15.2% (S0b 9.1%) and the model's wake-up ran 4.0% ahead of the transistors' (CI on a clean clone at commit
94161e1; met, the limit is 10%). The fit now takes each trickle segment's table less the every-segment-off table at the
same rail voltages (hoodfit::less_leak, with a known-answer case): the worst fit error at ff_hot is 0.12% and the
wake-up error 1.55% (`signoff sim signoff/hood.toml model`, four corners), and the typical defaults of model/hood_rnm.sv
were refitted. What is left at ff_hot, 37 ns, goes with the idle rail: the model starts its ramp from 269 mV against 212
mV on transistors, the balance of two exponential leakages, the header's and the clamp's.

**The header's metal, VDD pin to VDDG pin.** The extraction holds capacitance only, so the header's metal is
estimated by hand from the drawn layout (147.7 x 105.2 um). Sheet and cut values are from the SG13G2 Process
Specification, Rev. 1.2, tables 2.13 (resistances) and 2.14 (contact and via resistances): typical Metal1 110,
Metal2 to 5 88, TopMetal1 18 and TopMetal2 11 mohm/sq, contact 17, Via1 to 4 9, TopVia1 2.2 and TopVia2 1.1 ohm a
cut, and the maxima 135, 103, 21 and 14.5 mohm/sq and 22, 20, 4 and 2.2 ohm. Each row's current (a sixth of the
total) enters through its finger columns; the bands (Metal3 to 5 in parallel) and the straps are solved as resistive
lines, and the plates are taken as reached at their middle, where the pins are labelled.

| Piece | Drawn | VDD, typical / high (mohm) | VDDG, typical / high (mohm) |
|---|---|---|---|
| TopMetal2 plates | 2 a net, 103.7 x 15.9 um | 3.0 / 3.9 | 3.0 / 3.9 |
| TopVia2 | 288 / 336 cuts | 3.9 / 7.8 | 3.4 / 6.7 |
| TopMetal1 straps | 6 / 7 of 6.0 x 78.6 um | 0.7 / 0.9 | 0.7 / 0.9 |
| TopVia1 | 1,512 / 1,764 cuts | 1.5 / 2.7 | 1.3 / 2.3 |
| Bands, Metal3 to 5 | 103.7 x 12.3 um (6.7 um at the ends) | 0.1 / 0.1 | 0.1 / 0.2 |
| Via3 and Via4 | 2 x 16,848 / 2 x 16,200 cuts | 1.1 / 2.4 | 1.1 / 2.5 |
| Via2 | 4,488 / 4,356 cuts | 2.0 / 4.5 | 2.0 / 4.5 |
| Metal1 and Metal2 columns | 408 / 396 columns, 0.26 and 0.20 x 9.8 um | 0.4 / 0.5 | 0.4 / 0.5 |
| Via1 | 9,792 / 9,504 cuts | 0.9 / 2.1 | 0.9 / 2.1 |
| Contacts | 11,832 / 11,484 | 1.5 / 1.9 | 1.5 / 1.9 |
| Total | | 15.1 / 26.8 | 14.5 / 25.5 |

The two nets add about 30 mohm typical and 52 mohm at the kit's high values; at 105 C, with the metals' temperature
coefficients of 3,500 to 3,800 ppm/K taken for the cuts too, about 38 and 67 mohm, inside the 0.15 ohm budget. The cuts
carry some 80% of it, TopVia2 the most. At 20 mA the metal drops 0.6 mV (typical, 27 C); at 105 C it drops 0.76 mV
(typical) to 1.35 mV (high values), so with the extracted device's 16.8 mV at ss_hot the header drops 17.6 to 18.2 mV
against the 20 mV it is given.
At 2 A the metal drops 59 to 134 mV. Should the macro reach each plate from one end rather than its middle, the plates
rise to about 12 mohm a net, the worst total to about 98 mohm and the 20 mA drop to 18.8 mV, still inside both.

**The straps at the 2 A peak are over the kit's DC current figures.** A rail short in ON draws about 2 A through the
header for some 400 ns before the fault turns it off (mode_short_on). The kit gives only DC current densities, for
11 years at 105 C (Process Specification, table 2.15: TopMetal1 15 and TopMetal2 16 mA/um, Metal1 1 and Metal2 2
mA/um, TopVia1 1.4, TopVia2 10 and Via1 to 4 0.4 mA a cut), and nothing for a pulse. At 2 A the VDD straps reach
15.0 mA/um, the inner VDDG straps 16.7 to 18.1 mA/um (up to 21% over, since three VDDG bands are fed from one side),
the TopMetal2 plates 31 mA/um reached at their middle and 63 from one end, the finger columns' Metal1 and Metal2
3.6 and 2.2 times their figure, and TopVia1 and Via2 just over; the other cuts are inside. At the 20 mA load every
piece is under about 1% of its figure, and at the 200 mA overload that ON may keep, about 12% of the straps'. These
figures limit electromigration, which goes with the average current; one 400 ns pulse a fault warms the straps by
about 0.5 K and the columns by about 1 K. The straps are kept as drawn: 13 straps can be at most 6.46 um wide at
TopMetal1's spacing (7.7% more), and only plates over each band of their own would take the lengthwise current off
the straps, with each TopVia2 cut then near its 10 mA. How the plates are reached is set when the macro is drawn.

**A short in ON, on the drawn header.** mode_short_on at tt now prints a header peak of 5.07 A against 2.0 A before
(CI on a clean clone at commit 94161e1). Its wave, written from the same deck rerun outside CI with the gate of S1
saved, shows what it is: as the bench's ideal switch closes, the rail falls 0.7 V in about 2 ps, and for those 2 ps
the header's own capacitance and its gates, pulled to -0.32 V by their drain overlap, carry the 5 A. The header then
carries 1.06 A at most, falling to 0.62 A over 60 ns as the weak 2/2 um pull-downs bring the gates back to 0 V, until
the fault turns it off 379 ns after the short (234 nC, against 298 nC before). The 2 A taken for the straps above
bounds it. The main segments' gate-source voltage reaches 1.56 V in this fault alone: the gates stay under -0.2 V for
about 12 ns and under -0.1 V for about 25 ns. With the slower comparator of section 2 the fault comes 422 ns after the
short, the header carrying over 0.1 A for 419 ns and 257 nC (CI at commit 13ca559; its spike at the switch's closing
read 3.82 A).

**Both header faults simulated the clean header once it was drawn.** header_well_on_rail and trickle_ballast_half
patched the schematics and built with `make netlists`, which left the drawn header's extraction, the netlist that the
benches simulate, as it was. Each now patches the layout script and the schematic together and builds with `make
netlists header-extract`, which redraws and re-extracts the header, and the faulted drawing still matches its faulted
schematic. The halved ballast was caught only through wake_ramp at ff_hot, by an idle rail of 0.75 V that the longer L
removes; it is now aimed at s0a_current, S0a's current into a grounded rail on the header alone, at most 0.8 mA at
every corner (signoff/hood_header.toml): 0.46 to 0.71 mA clean and 0.85 to 1.34 mA with the fault. In a copy with the
well fault, mode_short at tt counts 4 failures (1.58 A from the supply into the shorted rail through the well
diodes, and the gates of S1 to S3 sagging to 0.95 V), against 0 on the clean tree.

## 10. Power-good block drawn

**The block and its matching.** layout/hood_pg.tcl draws the divider and the comparator as one cell, hood_pg, in
Magic with the kit's generators: 52.8 x 244.0 um, its height set by the bias resistor's 200 um stripes. From the
bottom: the substrate tie, the NMOS gate channel, the NMOS row, the drain channels, the PMOS row, its gate channel,
the n-well tie, a resistor channel and the resistor row (the bias resistor's two parts, then the divider). Each
channel holds one Metal3 track a net, every terminal drops to its track on a Metal2 stub, and the tracks of a net meet
on a Metal4 riser placed among its terminals; the six pins are the risers' lower ends at the bottom edge. The input
pair and the mirror are drawn D A B B A D, each device two fingers mirrored about the centre, between dummies of a
finger's size; the divider is a dummy unit, the five units in one orientation and a dummy unit, in one row, with
TAP leaving the joint of the second and third units downwards, off every unit's body. The dummies are in the
schematics too (xschem/gen/schematics.tcl), tied to their rails, so that LVS matches them. signoff/hood_pg.toml
signs the block off on its own: DRC 0, LVS match, and the locked row pg_trip_block, 40 mismatch samples at ss_cold on
the extracted block, which signoff draws for the extraction as for the schematic (each sample loads the kit's
mismatch sets with its own seed, and the 40 figures differ). Trip less 0.9 VDD on the extracted block: mean 0.18,
sigma 2.12, worst +8.28 mV, against 0.11, 2.29 and -5.33 mV on the schematic (`signoff run signoff/hood_pg.toml`).
The rule script finds no LU.b or wide-metal violation, the farthest diffusion 11.6 um from a tie.

**The drawn block is slower.** On the extraction the comparator's delay on the wake-up's slope is 168 to 239 ns over
the corners (model bench par_t_pg_rise), against 131 to 185 ns on the schematic, inside the 300 ns budget; its
restart from PG_EN is 93 to 207 ns (ss_cold the slowest) against 40 to 83 ns, and its fall 201 to 281 ns
(`signoff sim signoff/hood.toml model`, four corners, at commit c6f178e's tree). Magic puts about 31 fF on each 200 um
stripe's node; whether the kit's rppd model counts that capacitance too, doubling it on TAP and the bias chain, was
not checked, and may be part of the difference.

**On the extraction the restart does not start from the shared charge.** The pg_on deck of the CI run at commit
3db536c, rerun at ss_cold outside CI with the comparator's inner nodes saved, shows why the restart takes 207 ns there
against 83 ns on the schematic: as PG_EN rises, its inverse enb falls 1.08 V in a fraction of a nanosecond and kicks
the bias node nb to -0.15 V, which then recharges through the lower bias resistor, crossing 0 V 29 ns later and
0.33 V about 140 ns after the edge; the OTA's output then falls and PG_RAW rises 207 ns after PG_EN. The charge that
the upper resistor holds no longer brings nb near its operating point at once. enb and nb run on neighbouring Metal3
tracks in both NMOS channels: with VSS between them (a trial, outside CI, DRC and LVS still clean) the restart fell
to 191 ns at ss_cold and 128, 156 and 87 ns at tt, ss_hot and ff_hot. The trial was not taken into the drawing here,
since every figure of this tree's runs would move with it; it is the first change for the block's next drawing,
with MO's overlap to nb the next to look at. No row judges the restart; the sequencer gives it over 1 us.

**Magic's bent rppd extracted as one short resistor.** A bent resistor from the generator extracted as one device
with both ends on one node (w 0.25 um, l 0.96 mm), so LVS found no rppd. Bent resistors are drawn as straight kit
stripes 0.8 um apart, joined end to end on Metal2, which LVS matches against the schematic's bent units.

**The generator doubled a repeated resistor.** A second gencell of an rppd with the same sizes came back twice as
wide, the third four times. The stripe is drawn once and the rest placed as copies of its cell.

**Narrow transistors broke DRC.** Under 0.5 um wide, the kit puts the gate contact within 0.16 um of the drain and
source pads (M1.b, M2.b, V1.b, M1.d). Those devices take the gate contact 0.42 um out, and their pads grow away from
the gate.

**LVS refused the estimated wire loads.** The ideal capacitors on TAP, VREF and PG_RAW, which stood for routes, are
gone from the drawn leaves; the extraction holds TAP's, and the routes to VREF and the sequencer come with the
macro's layout.

**The first floorplan was slow.** With every riser at the cell's right edge, the comparator's delay to a 10 mV step
was 491 ns at ss_cold; risers among their terminals brought it to 293 ns.

**A schematic-only fault stopped being seen.** The fault that drew the bias switch at the foot of the bias resistor
patched the schematic alone; once every bench simulates the extraction, it would no longer change what is simulated.
Drawn in the layout script too, the moved switch's drain and source did not reach their tracks, and the faulted
layout failed LVS against the faulted schematic. It is replaced by a slip on the same switch that the script draws
as it is: the switch's gate on PG_EN in place of its inverse (tests/faults/pg_switch_gate_inverted.patch, script and
schematic together), which leaves the bias resistor conducting while the lane sleeps: the sleeping macro draws
0.73 uA at tt against the 0.5 uA of sleep_tt, which catches it. A layout fault, TAP one unit down
(tests/faults/pg_tap_wrong_unit.patch), is caught by LVS in hood_pg.toml.

**The sequencer's chatter case outlived its comparator.** seqtb's chatter_model drove the model's rail across the
trip in runs of 130 ns and, on the trickle ramp, of one to three samples. The model's comparator holds its output for
its rise and fall delays, now some 200 ns at tt, so no run got through: pg_raw stayed still, and in ON its low run
outlasted the 8-sample loss filter. The ON ripple is now 260 ns a half (pg_raw low for some 6 samples, inside the
filter), and on the ramp the load switches 40 mV either side of the trip: a pg_raw run now outlasts the 4-sample
hold, so the case checks that the first rise takes the sequencer to S1. model/hood_rnm.sv's typical defaults were
refitted to the drawn block.

## 11. Whole macro drawn

**The macro and its floorplan.** layout/hood.tcl reads the three drawn blocks, the sequencer's routed block (the
flow's GDS) and the kit's cell GDS into Magic as they are (`gds readonly`), places them and draws every wire itself:
390.0 x 192.8 um. The sequencer's block stands at the left, a column of the six kit buffers of hood_core beside it,
the header in the middle and the clamp core at the right, between the header and the VDDG pin; the power-good block
lies turned over the sequencer, its pins to the left, under the VDD band. VSS is a TopMetal2 band along the bottom
and VDD one across the top, each 390 um long (12 and 20 um wide); VDDG leaves at the right edge on a TopMetal2 bar.
The header's VDD straps and a TopMetal2 spine left of its array reach the VDD band, the sequencer's power straps run
up and down to the two bands, and its pins stand where the flow puts them by flow/hood_seq_pins.tcl: the macro's
five logic pins at its left edge, the six enables facing the buffer column, pg_raw facing the power-good block. The
LVS level is spice/hood_macro.spice: hood_core with its clamp core's pin on VDDG by name, and the flow's final
netlist as kit cells (build/macro/hood_seq.spice, 190 cells with the clock tree and hold buffers). The benches keep
spice/hood.spice, where VDDG_ESD is a pin of its own.

**The flow put the pins anywhere.** The sequencer's pins came out of the flow on all four edges, wherever the placer
left them, and would move with any change to the RTL. flow/hood_seq_pins.tcl fixes each pin on the Metal3 tracks of
the edge that faces its wire, and layout/hood.tcl reads the pins and the power straps back from the flow's LEF, so a
block that grows keeps its wires. The flow's slacks moved by 44 ps at most, all still positive.

**The flow's netlist had outputs on nothing.** The clock tree's dummy loads (clkload0, clkload1) have their outputs
unconnected, and flow/spice_netlist.tcl refused them. Outputs X and Y may now float, as Q_N could, each on a node of
its own.

**Two stacks drew no cut.** The first LVS found the power-good block's VDD and its PG_EN apart from their nets. The
stack from the block's VDD pin to the VDD band was 2 um tall: inside TopVia2's 0.5 um enclosure that leaves 1 um, and
Magic draws no 0.9 um cut there. The enable's Via2 pad was 0.3 um wide and took no cut either. Every stack that ends
in TopVia2 is now 3 um or more on each side, and the Via2 pad 0.5 um.

**LVS cannot see a VSS wire left open.** Every block ties the substrate to VSS, and the extraction joins all ties
through the substrate, so a block whose VSS metal stops short of the VSS band still matches. The stack that takes the
header's VSS line to the band was drawn 2 um tall at first, and so had no TopVia2 either, yet LVS passed with it; it
was found by reading the script once the power-good block's stack had failed. A probe of the macro's metal alone
(KLayout connectivity of Metal1 to TopMetal2 and the vias between) then showed each supply in one piece, and the rule
script now checks every drawn block and the macro this way: the labels of VDD, VSS and VDDG at every level, the kit
cells' rail labels among them, must stand on one piece of metal each (2,186 labels in three pieces on the macro;
tests/cases/rules_supply_split.tcl is the case LVS misses). Its first run read 2,180 of those labels as standing on no metal:
KLayout's Ruby API applied the placement to a label's position as to a vector, without its displacement, so every kit
cell's label was probed at the cell's own origin. The position is made a point before it is moved; with the old
transform tests/cases/rules_supply_split.tcl would read its two VSS rails as one piece and fail.

**The first VDDG rail was narrow.** The clamp core's own VDDG_ESD plate, 13.6 um of TopMetal2, carried the lane's
current 83 um to the pin: about 67 mohm by hand, 1.3 mV at 20 mA. Over the core the macro now widens that plate to
29.4 um, under the 30 um past which TopMetal2 needs slits, and runs the header's two VDDG plates and a fourth plate
on across the core to the pin bar, so four plates side by side carry the current (below).

**The rail metal, VDD pin to VDDG pin.** The extraction holds capacitance only, so the macro's own rail metal is
estimated by hand from the drawn layout, with the sheet and cut values of section 9 (typical TopMetal1 18 and
TopMetal2 11 mohm/sq, TopVia2 1.1 ohm a cut; the maxima 21, 14.5 mohm/sq and 2.2 ohm). Each piece is taken to the
middle of the field through which the current enters or leaves it.

| Piece | Drawn | Typical, mohm | High, mohm |
|---|---|---|---|
| TopVia2 under the VDD band, on the header's six VDD straps | 6 x 14 cuts | 13.1 | 26.2 |
| TopMetal1 strap ends, band to the header | 6 of 6.0 x 43 um | 21.5 | 25.2 |
| TopMetal2 spine and the VDD plates' ends | 28.7 x 62 um, then 15.9 x 19 um | 33 | 43.6 |
| VDD side, the two paths side by side | | 16.9 | 23.6 |
| Header, VDD and VDDG, plates reached at one end (section 9) | | 47.6 | 76.1 |
| TopMetal2 plates across the core to the pin bar | four, 15.9 to 29.4 um wide, 90 to 100 um long | 18.7 | 24.7 |
| Total at 27 C | | 83 | 124 |
| Total at 105 C (3,700 ppm/K) | | 107 | 160 |

At 20 mA the metal drops 1.7 mV at 27 C and 2.1 mV (typical) to 3.2 mV (high values) at 105 C, so with the extracted
device's 16.8 mV at ss_hot the header and its metal drop 18.9 to 20.0 mV: inside the specification's 30 mV, and at
the kit's high values exactly at the 20 mV the design gives the header. The 0.15 ohm budget holds at typical values
(107 mohm at 105 C) and is 10 mohm short at the high ones; the TopVia2 fields under the VDD band, 14 cuts a strap,
are the first thing to widen. At 2 A, the short in ON, the metal drops 0.17 to 0.32 V. The lane's rail is taken to
meet the VDDG bar along its length; met only at the bar's top, the bar adds up to about 0.1 ohm to the pulse's path.
The pulse from the pin's lower part reaches the clamp core's plate over a few um of the macro's own metal, so
cdm_macro's figures, and the core's 77 mohm of section 6, stand as they are.

**The whole macro's pulse did not finish.** cdm_macro simulates the whole extraction, some 3,400 transistors (the
sequencer's cells, the header's and the clamp's fingers unmerged) and 14,000 capacitors. With ngspice's default sparse
solver the four corners had not finished after 12 minutes, and a test with the fingers merged reached 0.13 ns of the
15 ns in 6 minutes. With KLU (`klu` in hood_macro.toml's spice options) one corner takes under two minutes, and the
cdm bench of hood.toml gives the same figures with either solver to five digits (1.40151 V at tt). KLU is kept to
hood_macro.toml: KLU breaks ngspice's .noise, which that configuration does not run.

**The whole macro's wake-up stalled at its start.** benches/wake_macro.sp runs the wake bench on the whole extraction
(outside CI, sweeps/macro_wake.toml). ngspice found the matrix singular at a joint of the power-good block's resistor
stripes, and then took 2 to 3 seconds for each time point: 84 points, 0.25 ns, in 3 minutes. With a 1 Tohm shunt on
every node (`.option rshunt=1e12`, 2.3 nA at most over its some 1,900 nodes) the same deck reached 220 ns in 2 minutes,
and the whole 8.2 us ran in 62 minutes at tt. It gives EN to PG 3.498 us, the ramp 2.243 us, EN to pg_raw 2.716 us,
the lag 153.0 mV, the clamp's gate 66.9 mV and 0 failures, against 3.499 us, 2.240 us, 2.713 us, 152.2 mV and 58.1 mV
in the CI run's benches, where the sequencer runs in d_cosim and only the three blocks are extracted; the model gives
2.708 us. The macro's probe is at its VDDG pin, so that run does not measure the clamp's own current.

**The pulse on the whole macro, read as a waveform.** The cdm_macro deck of the CI run at commit 310e83c, rerun at
ss_hot outside CI with its waves written: the pulse rises from 1.0 to 1.2 ns, the decap passes 1.25 V at 2 ns and
creeps up to 1.651 V as the pulse ends at 6.2 ns, the current into the pin settling at 1.966 A. N_G follows the rail
within 12 mV from 2.5 ns on, so the clamp carries the pulse with its gate at its drain; after the pulse the clamp,
still on, takes the decap down to 0.42 V by 14.5 ns. The floating VDD, charged through the header's drain junctions,
peaks at 1.43 V and holds near 1.0 V. Nothing rings, and the peak is the pulse's end, not an overshoot.

## 12. Quick output discharge

**The mode.** QOD is a static pin. The sequencer's new output dis_on = QOD & !run (rtl/hood_seq.sv) drives, through a
kit buffer of hood_core (sg13g2_buf_1, the seventh of the column), the gate of the discharge leg hood_dis: an rppd
ballast of 4 x 11.2 um on the rail side of an sg13_lv NMOS switch, 40/0.13 um in 8 fingers, to VSS. The ballast sets
the current: 744 ohm at tt, 679 ohm with the best-case set at 105 C, 826 ohm with the worst-case set at 105 C; the
switch adds 16 ohm at tt and 24 ohm at ss_hot. On the leaf alone (signoff/hood_dis.toml, row dis_leaf_current, rail
and gate at 1.32 V) the leg draws 1.74 mA at tt and 1.90 mA at ff_hot, under its 2 mA; on 1 nF its time constant is
0.70 to 0.85 us, so the rail is under 10% of VDD 1.6 to 2.0 us after EN falls. Run clears at once with EN or RST_N,
so dis_on rises as the clear takes every segment off, and falls with run a cycle before S0a; run is high in every
state with a segment on and in FAULT, so dis_on never pulls on a rail the header drives. The few nanoseconds in which
the header's gates rise while the switch turns on draw at most the ballast's current from VDD, and no
break-before-make is drawn.

**The leg's drain sees the rail's stress.** Under the CDM-like pulse the unpowered rail reaches 1.65 V for a few ns
with VDD floating, so the buffer's state, and the switch's, is unknown. The switch is a thin-oxide device with its
drain behind the ballast, like the clamp's drains on the rail; on, it takes at most a few mA of the pulse's 2 A.
cdm_macro, on the whole drawn macro with the leg in, is unchanged to the millivolt (hood_macro.toml).

**The leg is drawn beside the clamp core.** Its VSS plate (TopMetal1) lies under the VSS band and its VDDG plate under
a TopMetal2 patch that runs into the clamp core's rail plate and the VDDG pin bar. The macro grew by 14 um to
404.0 x 192.8 um for it. Its enable runs from the buffer column down on Metal3 and along under the VSS band on Metal3,
where only TopMetal1 and TopMetal2 stand. The buffer column had been checked to end on a VSS rail; with seven cells
it ends on a VDD rail, which its supply bars serve as well, and the check was dropped.

**A planted logic fault could not be built.** dis_on = qod, the discharge no longer gated by the clear, synthesises to
a plain assign of an output to an input, which flow/spice_netlist.tcl refuses ("assign joins two ports"), so the
fault's build failed. The patch drives dis_on from QOD through a kit buffer instead: the same function, ungated, on a
cell, and seqtb catches it.

**The discharge bench's first wake-ups did not start from a discharged rail.** The sequencer in d_cosim gives its
outputs low at the operating point, so the leg was off there and the rail stood at its idle level, 0.47 V at ss_hot,
until the first digital event switched it on; at ff_hot the rail was still 0.14 V when EN rose. A lane that has slept
with QOD high has its leg on, so the discharge benches start with the leg's gate high
(`.ic v(xdut.xcore.dis)={vdd}`, in benches/qod.sp, benches/mode_qod.sp and the model bench's wake.sp).

**The leg's current is read across the decap's ESR.** No probe can stand inside hood_core, so benches/meas/qod.ctl
takes the leg's current as the decap's, (V(vdecap) - V(vddg))/0.2 ohm, less the clamp core's probe current; the
divider's microampere and the header's off-state current stay in it, a thousandth of the 2 mA row. Its known-answer
case puts a 1 mA clamp pulse on the falling rail, so that a sign slip or a forgotten clamp term reads 2.6 to 3.6 mA.

**The sleep bench had its own copy of hood_core.** benches/sleep.sp built the core from its parts so that the
power-good block's supply could be read apart. It now places spice/hood_core.spice's hood_core, the one definition,
with only the logic on a supply of its own (benches/sleep_circuit.spice, shared with benches/sleep_qod.sp); the
power-good block's share, 0.0005 to 0.021 uA, is the pg_on bench's i_off_na. The QOD bench runs the rail free: the
header's off-state current flows into the leg, which leaves the rail a few millivolts up at most, and the rows judge
the supply current with the rail within 50 mV of VSS.

**KLU in the wake and mode benches.** The wake bench took 3.6 to 5.3 minutes a corner with ngspice's own solver and
was, with iq, the longest run of CI. With `.option klu` in benches/wake_circuit.spice it gives the same figures to five
digits (tt: t_pg_us 3.4991, iclamp_peak 1.5325e-05 A, lag_max 0.15225 V, against 3.499, 1.532527e-05 and 0.1522483 with
the default solver at commit c2fed7b), and the mode benches the same to 0.1%, in a third to a half of the time. The
sleep bench keeps ngspice's own solver, whose operating point KLU failed.

**The power-good block's delay is not a double count.** Magic's extraction of hood_pg splits each rppd stripe into its
two end nodes and a body node that no device joins; its 31 fF a stripe sits there, tied to ground through signoff's
1e15 ohm, and only 0.07 fF of it reaches TAP. The kit's rppd model is the only body capacitance that loads the circuit
(19.1 fF a 200 um stripe, split to its ends); the one overlap is the stripes' ends, which the model counts with
postsim = 0 and Magic extracts too, about 0.2 fF each. Removing the floating bodies' capacitors moves the 10 mV step
delay at ss_hot from 287.8-307.5 to 287.4-307.1 ns, trimming the ends' share to 285.4-305.2 ns, and the trip not at
all. What slows the extraction against the schematic (214-226 ns) is the comparator's output node: with the wiring of
node `no` (17 fF, 6.3 fF of it to VDD) removed from the extraction the delay is 227-239 ns, with it halved 258-274 ns.
These were plain ngspice reruns of signoff's own 40 seeded decks at ss_hot with the power-good block's netlist edited,
outside the project's files.

**The comparator's output node was redrawn.** Node `no` ran through both drain channels on Metal3 beside `nd` and
`nt`, then up a Metal4 riser 0.4 um from the 1 um VDD riser to a 14 um track in the PMOS gate channel: 5.3 fF on the
NMOS drains' side, 5.7 fF on the PMOS drains' side (2.2 fF to VDD), 3.1 fF on the riser (2.5 fF to VDD) and 3.0 fF on
the track. layout/hood_pg.tcl now gives it a drain channel of its own, halfway between the two others and 1.3 um clear
of their tracks, and stands its riser over its load, M7's gate, away from the supply risers; the block's outline, its
pins and every other riser stay where they were. The node carries 12.0 fF (4.4 fF to VDD), and the 10 mV step delay
over the 40 samples is 267.6-284.4 ns at ss_hot and 261.3-282.4 ns at ss_cold (CI at commit f30fb35), inside the
300 ns budget, at no cost in current; the trip moved by 0.03 mV at most. Shorter divider stripes would also have met
the budget (4 x 90 um: 265 ns at ss_hot), at 0.33 uA more in ON, past the 6 uA goal of Iq at tt.

**The wake-up from the discharged rail at ff_hot.** With QOD high the hot corners start from a rail within 5 mV of VSS,
and at ff_hot the ramp then crosses the low-rail region where it is steepest and the trigger inverter subthreshold:
the detector's largest lag is 114 mV, against 95 mV from the 0.24 V idle rail, and the window to the trigger PMOS's
threshold (301 mV) is 187 mV, 13 mV short of the design's 0.2 V budget. The clamp's gate peaks at 37.6 mV and the
current into the core at 0.039 mA, the same as from the idle rail, so the wake rows hold with their margin; the budget,
no row, is recorded as missed (signoff/pending's notes). The crossings, which run the wake bench with QOD low, have not
been run with QOD high; the hot crossings would start from 0 V there too.

**The model from the discharged rail.** The model bench now runs both wake-ups, the model's and the transistors', with
QOD high, and fits the leg as a resistor (within 0.003%): the worst error is 0.16% (ss_cold). With QOD low, from the idle
rail, it was 1.93% at ff_hot and 1.36% at ss_hot (CI at commit 28a1d0a; the bench no longer makes that comparison,
for CI's time), where that rail is the balance of the header's and the clamp's
leakages, both nearly flat with the rail: the model's clamp, one EKV fit over the gate's whole swing, has a slope factor
of 1.30 where the device near a zero gate has about 1.42, so its leakage there is 11 to 19% low and its idle rail 67 mV
high at ff_hot. A fit over gates up to 0.3 V alone took that error to 0.54% in a trial, but degenerated at ss_hot, and
was not kept.

## 13. Lane decap select

**The pin and where it acts.** CSEL is static, like QOD, and reaches no logic: in the trickle cell each twin's driver
takes its base's enable and CSEL in a NAND2 first stage, and in the discharge leaf the second leg's two series switches
take DIS and CSEL. The sequencer, its flow and its bench are unchanged, and so are the counts and the timeout for both
settings. The pin runs in the macro from the left edge along under the VSS band on Metal2, up on Metal4 to the header's
pin at its lower edge, crossing the discharge enable's Metal3 line, and on Metal3 to the leaf's pin beside the enable's
own riser.

**The twins did not fit where they were meant to go.** The twins were to stand beside S0a and S0b in the driver strip,
which could grow 6.5 um to the left and 4.7 um down before the macro's wires. A strip of the twins' devices with
10 um fingers needs some 28 um across, and under the VSS line there is some 10 um. They stand instead in the header's
empty corner above the trickle cell and left of the array, inside the header's outline, with a substrate tie, an
NMOS row, gate bars, a PMOS row and a well tie of their own, the well joined to the array's, their ballasts above
them and their far ends on the array's second VDDG band. The plates and straps from TopMetal1 up are unchanged (XOR
area 0), so the macro's rail metal is as it was.

**Sizes.** At L = 0.3 um a switch of S0a's 20 um has the ohms of its base's at L = 0.13 um only with a shorter ballast:
S0a's twin has 3 x 20.45 um, 9% shorter, and matches S0a within 1.4% at every corner on the extraction (0.454 to
0.703 mA into a grounded rail). S0b's twin missed S0b by up to 4% with 20 um and has 30 um, with 4 x 15.9 um, 6.5%
shorter, within 1.4% on the schematic. The second discharge leg's two switches in series, 56 um each, come to 22 ohm at
tt against the first leg's 16, and the leg passes 0.99 of the first's current; at 40 um each the gap was 2 to 3%.

**A planted fault that no row of its own could catch.** The twin's gate tied to the base S0a's driver (tests/faults/
twin_gate_on_base_driver.patch) makes CSEL select nothing, but a row of the twin's current with CSEL low can't isolate
it while S0a is on. S0a's own row catches it: under the fault the twin follows S0a, and the first window, with CSEL low,
reads 0.91 to 1.41 mA against 0.8 mA.

**Leakage of the twins asleep.** At ff_hot the twins' switches add 0.044 uA into the rail, and 0.086 uA from VDD with
their drivers (0.097 uA with CSEL high), the extracted header asleep with the rail held (outside CI). The second leg's
leakage from the rail is 0.30 uA with CSEL low and 0.54 uA with CSEL high at ff_hot, 1.32 V: it drains the rail, not
VDD.

**A planted fault stopped building.** With the twins' well joined to the array's, the fault header_well_on_rail, which
ties the array's well to the rail, tied VDD to VDDG through the twins' well tie, and its build stopped: `signoff
extract` refuses a layout that does not match ("the ports VDD and VDDG are shorted"). A fault whose build fails is no
catch, so CI at commit 55dfc8a failed its fault check. The patch now also draws the twins' well apart from the array's,
with its own tie on VDD, as a designer tying the array's well to the rail would have left it; mode_short catches it
again (4 failed checks).

**CI ran past its 15 minutes.** With the 2 nF rows, the model bench's twins and second leg, and two more transistor
wake-ups in the model bench (QOD low and the 2 nF lane), CI took 920 s at commit 55dfc8a and 977 s at commit 28a1d0a.
The iq bench's logic half, 490 to 560 s under the load, is CI's critical path, and every job beside it slows it. The
model bench now runs one transistor wake-up, the row's; the other two comparisons were made in those runs (0.16% on the
2 nF lane, 1.93% with QOD low, datasheet section 11). The qod and CSEL rows are listed before the mode changes, so
their eight wake-ups start earlier.

**A sequencer case failed once the model's leg was wired.** With the model's DIS joined to dis_on in tb/hood_seq_tb.sv,
rewake_model failed three checks: the case holds the rail over the trip while EN is low, and with QOD high, the bench's
default, the leg took it under. That case is about a floating rail, so it now runs with QOD low; every other case runs
with QOD high and the leg acting.

**The datasheet's curves stopped drawing.** `make plots` first ran the qod bench a second time with `--at c_lane=2e-9
--at csel=1`; that run also judged the 1 nF rows at 2 nF, qod_peak missed its 2 mA there, and `signoff sim` returned a
failure, which stopped the make. The 2 nF curves now come from the rows' own 2 nF runs in the same `signoff sim` of the
qod bench (folders CORNER_c_lane_2e-09_csel_1), so no second run is made.

**The 2 nF discharge read as a waveform.** The qod bench at ff_hot on 2 nF with CSEL high, from CI at commit ec90e76
(its wave.txt): the rail starts at 2.4 mV, rises from EN at 0.45 us through 0.41 V at 1.2 us and 0.94 V at 2.0 us to
1.32 V by 3.5 us; while the header charges the decap the leg's reading is the decap's current, negative, up to 1.2 mA.
In ON it reads -0.019 mA, the clamp's 19 uA of leakage that the probe takes and the decap does not. EN falls at
7.5025 us; for some nanoseconds the header's turn-off kicks the rail up and the reading dips to -27 mA, then the two legs
take 3.74 mA at 1.31 V (350 ohm, their parallel resistance), 1.86 mA at 0.65 V after 0.5 us, and the rail falls with a
0.70 us time constant to 0.078 V at 9.5 us and 12 mV at 10.9 us. Nothing rings, and the 2 mA-per-nF bound holds from
the first nanosecond.
