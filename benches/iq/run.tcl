#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------------------------------
# run.tcl : the iq bench: the analog core's and the logic's supply currents in ON, from two runs side by side
# ----------------------------------------------------------------------------------------------------------------------
# Run by signoff from the project's root, once per corner, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set.
# The macro's supply current is that of its two halves, each on a supply of its own in a run of its own:
#
#   core.sp   hood_core (with its kit buffers) woken to ON by the sequencer in d_cosim, which draws no supply
#             current; the sequencer's output buffers sit on a supply that is not counted
#   logic.sp  the synthesised sequencer on the kit's cells woken to ON, loaded by hood_core's input buffers on a
#             supply that is not counted
#
# Both run in SIGNOFF_DIR at once, one ngspice thread each. sum.tcl reads their logs and prints iq_ua, their sum, with
# iq_core_ua and iq_logic_ua. Any failed run, error, failed measure or missing figure exits non-zero.

set here [file dirname [file normalize [info script]]]
source [file join $here sum.tcl]

set root [pwd]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set stdcell_spice $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set runs {core logic}

proc fail {message} {
    global dir runs
    foreach name $runs {
        catch {
            set fd [open $dir/$name.pid]
            set pid [string trim [read $fd]]
            close $fd
            if {![file exists $dir/$name.rc]} { exec kill $pid }
        }
    }
    puts stderr "iq bench: $message"
    exit 1
}

proc setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} { fail "SIGNOFF_$name is not set" }
    return $env(SIGNOFF_$name)
}

proc write_file {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

proc read_file {path} {
    if {![file exists $path]} { fail "no file $path" }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

set dir     [setting DIR]
set header  [setting HEADER]
set netlist [setting NETLIST]
foreach path [list $header $netlist $stdcell_spice $root/build/syn/hood_seq.spice $root/build/cosim/hood_seq.vvp] {
    if {![file exists $path]} { fail "no $path (make netlists cosim syn extract)" }
}

# ----------------------------------------------------------------------------------------------------------------------
# The run folder: start-up file, models and cells, the levels above
# ----------------------------------------------------------------------------------------------------------------------
set osdi $pdk_root/ihp-sg13g2/libs.tech/ngspice/osdi
write_file $dir/.spiceinit [join [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" \
    "osdi $osdi/mosvar.osdi" "osdi $osdi/psp103.osdi" "osdi $osdi/psp103_nqs.osdi" "osdi $osdi/r3_cmc.osdi" \
    "setcs sourcepath = ( \$sourcepath '$root' )"] \n]\n

write_file $dir/iq_inc.spice [join [list "* The corner's models, the leaf cells and the kit's standard cells" \
    ".include \"$header\"" ".include \"$netlist\"" ".include \"$stdcell_spice\""] \n]\n

# The levels above the cells, as spice/ holds them, with the sequencer's compiled path resolved. The netlist holds
# the listed cells (the drawn ones as extracted), so spice/hood.spice's own includes of the header and the clamp core
# are left out, and each cell must be defined there.
set netlist_text [read_file $netlist]
foreach cell {hood_header hood_esd hood_div hood_pgcmp} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $netlist_text]} { fail "$netlist defines no $cell" }
}
set levels "* The levels above the cells, from spice/ (benches/iq/run.tcl)\n"
foreach file {spice/hood.spice spice/hood_seq_cosim.spice} {
    set text [read_file $root/$file]
    set text [regsub -all -line {^\.include\s+spice/hood_(esd|header)\.spice\s*$} $text "* (included apart)"]
    append levels [string map [list {$ROOT} $root] $text]
}
if {[regexp -line {^\.include} $levels]} { fail "spice/hood.spice includes more than the iq bench knows of" }
write_file $dir/iq_levels.spice $levels

# ----------------------------------------------------------------------------------------------------------------------
# Both runs at once
# ----------------------------------------------------------------------------------------------------------------------
set started [clock milliseconds]
foreach name $runs {
    file copy -force $here/$name.sp $dir/$name.sp
    file delete -force $dir/$name.rc $dir/$name.log $dir/$name.pid
    exec sh -c "cd '$dir' && { SPICE_USERINIT_DIR='$dir' ngspice -b $name.sp > $name.log 2>&1 & echo \$! > $name.pid; wait \$!; echo \$? > $name.rc; }" &
}

set limit [expr {[clock seconds] + 60 * 20}]
set seconds {}
while {[dict size $seconds] < [llength $runs]} {
    foreach name $runs {
        if {[dict exists $seconds $name] || ![file exists $dir/$name.rc]} { continue }
        after 50
        dict set seconds $name [expr {([clock milliseconds] - $started) / 1000.0}]
        set code [string trim [read_file $dir/$name.rc]]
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
