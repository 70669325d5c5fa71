#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------------------------------
# model.tcl : known-answer tests of the model bench's measurements and fits (benches/model/fit.tcl) and of the
# model's own wake-up figures (model/hood_rnm_wake.sv)
# ----------------------------------------------------------------------------------------------------------------------
# Each tests/cases/model_*.tcl runs in an interpreter of its own, with benches/model/fit.tcl sourced, the project's
# root in $root, a scratch folder in $scratch, and these checks:
#   near NAME GOT WANT TOLERANCE   GOT within TOLERANCE (relative) of WANT
#   fails NAME SCRIPT              SCRIPT raises an error
# A case passes when every check holds and nothing else raises an error. Exits non-zero on any miss, unless the case
# is listed in signoff/pending as "tests:CASE reason": it is then printed as a listed miss.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set cases [lsort [glob -nocomplain tests/cases/model_*.tcl]]
if {[llength $cases] == 0} {
    puts "FAIL  no test case found in tests/cases/model_*.tcl"
    exit 1
}

source [file join $root tests pending.tcl]
set misses [listed_misses]

set base [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hood-model-tests-[pid]]
set failed 0
foreach path $cases {
    set name [file rootname [file tail $path]]
    set scratch [file join $base $name]
    file mkdir $scratch
    set child [interp create]
    $child eval [list set root $root]
    $child eval [list set scratch $scratch]
    $child eval {
        set misses {}
        set checks 0
        proc near {name got want tolerance} {
            global misses checks
            incr checks
            if {![string is double -strict $got] || abs($got - $want) > $tolerance * abs($want)} {
                lappend misses "$name is $got, not $want within [expr {100.0 * $tolerance}]%"
            }
        }
        proc fails {name script} {
            global misses checks
            incr checks
            if {![catch {uplevel 1 $script}]} { lappend misses "$name should have failed, and did not" }
        }
        proc write_table {path rows} {
            set fd [open $path w]
            foreach row $rows {
                set x [lindex $row 0]
                puts $fd [join [lmap y [lrange $row 1 end] {format "%.10e %.10e" $x $y}] " "]
            }
            close $fd
        }
        source [file join $root benches model fit.tcl]
    }
    if {[catch {$child eval [list source $path]} message]} {
        set faults [list $message]
    } else {
        set faults [$child eval {set misses}]
        if {![llength $faults] && [$child eval {set checks}] == 0} { set faults [list "the case checks nothing"] }
    }
    incr failed [verdict $name $faults $misses]
    interp delete $child
}
file delete -force $base
puts "model tests: [expr {[llength $cases] - $failed}] of [llength $cases] passed or listed"
exit [expr {$failed > 0}]
