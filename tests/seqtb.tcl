#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------------------------------
# seqtb.tcl : known-answer tests of the sequencer bench's driver, tb/seqtb.tcl
# ----------------------------------------------------------------------------------------------------------------------
# Each tests/cases/seqtb_*.txt starts with '#' lines: a comment, one action and what it expects; the rest of the file
# is the action's input.
#   # read bench | reset    the text is a bench's output, read as the driver reads it
#   # compile TOP           the text is Verilog, compiled as the driver compiles
#   # run TOP               compiled, run, and its output read as the bench's
#   # fresh current | stale | missing   the netlist check, on scratch files made newer, older or not at all
#   # expect error          the action must fail
#   # expect ok             the action must pass
#   # expect NAME = VALUE   the action must pass and give this figure
# Any miss fails the run, unless the case is listed in signoff/pending as "tests:CASE reason": it is then printed as a
# listed miss.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tb seqtb.tcl]
source [file join $root tests pending.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hood-seqtb-[pid]]
file mkdir $scratch

proc read_case {path} {
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set action {}
    set expect {}
    set body {}
    set head 1
    foreach line $lines {
        if {$head && [string index $line 0] eq "#"} {
            if {[regexp {^#\s*(read|compile|run|fresh)\s+(\S+)\s*$} $line -> verb arg]} {
                set action [list $verb $arg]
            } elseif {[regexp {^#\s*expect\s+(error|ok)\s*$} $line -> what]} {
                lappend expect $what
            } elseif {[regexp {^#\s*expect\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                lappend expect [list $name $value]
            } elseif {[regexp {^#\s*(read|compile|run|fresh|expect)\y} $line]} {
                error "$path: can't read the line '$line'"
            }
            continue
        }
        set head 0
        lappend body $line
    }
    if {$action eq "" || $expect eq ""} { error "$path: no action or no expectation" }
    return [list $action $expect [join $body \n]]
}

# Runs the action; returns {0 figures} or {1 message}
proc act {action body name} {
    global scratch
    lassign $action verb arg
    set dir [file join $scratch $name]
    file mkdir $dir
    set code [catch {
        switch $verb {
            read {
                switch $arg {
                    bench   { seqtb::read_bench $body }
                    reset   { seqtb::read_reset $body }
                    default { error "no reader '$arg'" }
                }
            }
            compile - run {
                set source [file join $dir $name.sv]
                set fd [open $source w]
                puts $fd $body
                close $fd
                set vvp [file join $dir $name.vvp]
                seqtb::compile $arg $vvp [list $source]
                if {$verb eq "run"} {
                    seqtb::read_bench [seqtb::simulate $vvp [file join $dir $name.log]]
                } else {
                    dict create
                }
            }
            fresh {
                set netlist [file join $dir netlist.v]
                set source [file join $dir source.sv]
                close [open $source w]
                file mtime $source 1000000000
                if {$arg ne "missing"} {
                    close [open $netlist w]
                    file mtime $netlist [expr {$arg eq "stale" ? 999999000 : 1000001000}]
                }
                seqtb::check_fresh $netlist [list $source]
                dict create
            }
        }
    } result]
    return [list $code $result]
}

set misses [listed_misses]
set failed 0
set cases [lsort [glob -nocomplain tests/cases/seqtb_*.txt]]
if {[llength $cases] == 0} {
    puts "FAIL  no test case found in tests/cases"
    exit 1
}
foreach path $cases {
    set name [file rootname [file tail $path]]
    if {[catch {read_case $path} parsed]} {
        puts "FAIL  $name: $parsed"
        incr failed
        continue
    }
    lassign $parsed action expect body
    lassign [act $action $body $name] code result
    set faults {}
    foreach want $expect {
        if {$want eq "error"} {
            if {!$code} { lappend faults "the action should have failed, and gave '$result'" }
        } elseif {$code} {
            lappend faults "the action failed: $result"
            break
        } elseif {$want ne "ok"} {
            lassign $want figure value
            if {![dict exists $result $figure]} {
                lappend faults "$figure is missing"
            } elseif {[dict get $result $figure] != $value} {
                lappend faults "$figure = [dict get $result $figure], expected $value"
            }
        }
    }
    incr failed [verdict $name $faults $misses [expr {$code ? " ($result)" : ""}]]
}

file delete -force $scratch
if {$failed} {
    puts "seqtb tests: $failed of [llength $cases] failed"
    exit 1
}
puts "seqtb tests: all [llength $cases] passed or listed"
