#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------------------------------
# run.tcl : the iq bench: the analog core's and the logic's supply currents in ON, from two runs side by side
# ----------------------------------------------------------------------------------------------------------------------
# Run by signoff from the project's root, once per corner, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set.
# The macro's supply current is that of its two halves, each on a supply of its own in a run of its own:
#
#   core.sp   hood_core (with its kit buffers) woken to ON by the sequencer in d_cosim, which draws no supply
#             current; the sequencer's output buffers sit on a supply that is not counted
#   logic.sp  the sequencer as the macro places it, the flow's final netlist on the kit's cells (clock tree and hold
#             buffers in), woken to ON, loaded by hood_core's input buffers on a supply that is not counted
#
# Both run in SIGNOFF_DIR at once, one ngspice thread each. sum.tcl reads their logs and prints iq_ua, their sum, with
# iq_core_ua and iq_logic_ua. Any failed run, error, failed measure or missing figure exits non-zero.

set here [file dirname [file normalize [info script]]]
source [file join $here .. command.tcl]
source [file join $here sum.tcl]
namespace import bench::*
set bench::name iq

set root $bench::root
set stdcell_spice $bench::stdcells/spice/sg13g2_stdcell.spice
set runs {core logic}

set dir     [setting DIR]
set header  [setting HEADER]
set netlist [setting NETLIST]
set bench::dir $dir
set seq_spice $root/build/macro/hood_seq.spice
foreach path [list $header $netlist $stdcell_spice $seq_spice $root/build/cosim/hood_seq.vvp] {
    if {![file exists $path]} { fail "no $path (make netlists cosim extract macro)" }
}
# logic.sp wires the sequencer by position, in the final netlist's pin order (that of spice/hood_macro.spice)
set seq_pins {VDD VSS CLK DIS_ON EN PG PG_EN PG_RAW QOD RST_N TIMEOUT SEG_ON0 SEG_ON1 SEG_ON2 SEG_ON3 SEG_ON4}
if {![regexp -line -nocase {^\.subckt\s+hood_seq\s+(.*)$} [read_file $seq_spice] -> pins]
    || [string toupper [regexp -all -inline {\S+} $pins]] ne $seq_pins} {
    fail "$seq_spice: hood_seq's pins are not, in order, $seq_pins"
}

# ----------------------------------------------------------------------------------------------------------------------
# The run folder: start-up file, models and cells, the levels above
# ----------------------------------------------------------------------------------------------------------------------
bench::spiceinit "set norefvalue"
write_file $dir/iq_inc.spice [join [list "* The corner's models, the leaf cells and the kit's standard cells" \
    ".include \"$header\"" ".include \"$netlist\"" ".include \"$stdcell_spice\""] \n]\n

# The levels above the cells, as spice/ holds them. The netlist holds the listed cells (the drawn ones as extracted),
# so each must be defined there.
set netlist_text [read_file $netlist]
foreach cell {hood_header hood_esd hood_pg} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $netlist_text]} { fail "$netlist defines no $cell" }
}
write_file $dir/iq_levels.spice [bench::levels {spice/hood_core.spice spice/hood.spice spice/hood_seq_cosim.spice}]

# ----------------------------------------------------------------------------------------------------------------------
# Both runs at once
# ----------------------------------------------------------------------------------------------------------------------
set started [clock milliseconds]
foreach name $runs { bench::start $here/$name.sp }

set limit [expr {[clock seconds] + 60 * 20}]
set seconds {}
while {[dict size $seconds] < [llength $runs]} {
    foreach name $runs {
        if {[dict exists $seconds $name] || [set code [bench::ended $name]] eq {}} { continue }
        dict set seconds $name [expr {([clock milliseconds] - $started) / 1000.0}]
        if {$code ne "0"} { fail "$name.sp exited with $code; see $dir/$name.log" }
    }
    if {[clock seconds] > $limit} { fail "the runs took over 20 minutes" }
    after 200
}

# ----------------------------------------------------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------------------------------------------------
if {[catch {hoodiq::sum $dir/core.log $dir/logic.log} figures]} { fail $figures }
lappend figures iq_core_seconds [dict get $seconds core] iq_logic_seconds [dict get $seconds logic]
foreach {name value} $figures { puts [format "%s = %.6g" $name $value] }
exit 0
