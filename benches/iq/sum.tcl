#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------------------------------
# sum.tcl : the iq bench's figures, read from the logs of its core and logic runs and added
# ----------------------------------------------------------------------------------------------------------------------
# Sourced by run.tcl. Run alone, as `tclsh benches/iq/sum.tcl CORE_LOG LOGIC_LOG` (the known-answer cases
# tests/cases/iq_sum_*.sp do), it prints the figures, or a line "Error: ..." and exits non-zero. A log's errors are
# read as signoff reads them (benches/model/fit.tcl).

source [file join [file dirname [file normalize [info script]]] .. model fit.tcl]

namespace eval hoodiq {}

# The one figure NAME of a run's log, in uA: the run must have ended without an error and printed it once, positive
proc hoodiq::part {path name} {
    if {![file exists $path]} { error "no run log $path" }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set faults [hoodfit::spice_faults $text]
    if {[llength $faults]} { error "$path: [lindex $faults 0]" }
    if {[catch {hoodfit::figure $text $name} value]} { error "$path: $value" }
    set count [llength [regexp -all -inline -line "^\\s*$name\\s*=" $text]]
    if {$count != 1} { error "$path prints $name $count times" }
    if {$value <= 0} { error "$path: $name is $value, not a current drawn from the supply" }
    return $value
}

# iq_ua, iq_core_ua and iq_logic_ua, as a list of names and values
proc hoodiq::sum {core_log logic_log} {
    set core  [hoodiq::part $core_log iq_core_ua]
    set logic [hoodiq::part $logic_log iq_logic_ua]
    return [list iq_ua [expr {$core + $logic}] iq_core_ua $core iq_logic_ua $logic]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts "Error: usage: tclsh benches/iq/sum.tcl CORE_LOG LOGIC_LOG"
        exit 1
    }
    if {[catch {hoodiq::sum {*}$argv} figures]} {
        puts "Error: $figures"
        exit 1
    }
    foreach {name value} $figures { puts [format "%s = %.6g" $name $value] }
}
