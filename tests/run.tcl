#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------------------------------
# run.tcl : known-answer tests of the benches' measurements
# ----------------------------------------------------------------------------------------------------------------------
# Each tests/cases/*.sp with "* expect" lines is run in ngspice from the project root. A case expects figures
# ("* expect NAME = VALUE TOLERANCE") or a failed run ("* expect error"). A case that misses and is listed in
# signoff/pending as "tests:CASE reason" is printed as a listed miss and does not fail the run.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc expectations {path} {
    set figures {}
    set error 0
    set fd [open $path]
    foreach line [split [read $fd] \n] {
        if {[regexp {^\*\s*expect\s+error\s*$} $line]} {
            set error 1
        } elseif {[regexp {^\*\s*expect\s+(\w+)\s*=\s*(\S+)\s+(\S+)\s*$} $line -> name value tolerance]} {
            lappend figures $name $value $tolerance
        } elseif {[regexp {^\*\s*expect} $line]} {
            error "$path: can't read the line '$line'"
        }
    }
    close $fd
    return [list $figures $error]
}

source [file join $root tests pending.tcl]

# One ngspice run
proc simulate {path init} {
    set code [catch {exec env SPICE_USERINIT_DIR=$init ngspice -b $path 2>@1} text]
    return [list $text $code]
}

proc figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

set init [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hood-tests-[pid]]
file mkdir $init
set fd [open [file join $init .spiceinit] w]
puts $fd "set num_threads=1"
close $fd

set misses [listed_misses]
set failed 0
set cases [lsort [glob -nocomplain tests/cases/*.sp]]
if {[llength $cases] == 0} {
    puts "FAIL  no test case found in tests/cases"
    exit 1
}

foreach path $cases {
    set name [file rootname [file tail $path]]
    lassign [expectations $path] wanted error_wanted
    if {[llength $wanted] == 0 && !$error_wanted} {
        puts "FAIL  $name: the case expects nothing"
        incr failed
        continue
    }
    lassign [simulate $path $init] text code
    set errors [regexp -all -line {^\s*(Error|ERROR)\y|failed!\s*$|^Fatal} $text]
    set got [figures $text]
    set faults {}
    if {$error_wanted} {
        if {!$errors && !$code} { lappend faults "the run should have failed, and did not" }
    } else {
        if {$errors || $code} { lappend faults "the run failed: [lindex [regexp -all -inline -line {^.*(Error|failed!).*$} $text] 0]" }
        foreach {figure value tolerance} $wanted {
            if {![dict exists $got $figure]} {
                lappend faults "$figure is missing"
            } elseif {abs([dict get $got $figure] - $value) > $tolerance} {
                lappend faults "$figure = [dict get $got $figure], expected $value +- $tolerance"
            }
        }
    }
    incr failed [verdict $name $faults $misses]
}

file delete -force $init
if {$failed} {
    puts "tests: $failed of [llength $cases] failed"
    exit 1
}
puts "tests: all [llength $cases] passed or listed"
