#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------------------------------
# merge_fingers.tcl : extracted clamp core with its fingers merged
# ----------------------------------------------------------------------------------------------------------------------
# Run from the project root: tclsh layout/merge_fingers.tcl EXTRACTED MERGED
# Magic writes every finger as a transistor of its own, some 650 in the clamp core, and ngspice then evaluates each
# one at every time point: the wake-up of the whole macro ran 20 times longer. Fingers that share all four nets,
# model, width and length become one multi-finger device, whose width, areas and perimeters are the fingers' sums.
# Every other line is kept as Magic wrote it.

if {$argc != 2} {
    puts stderr "usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED"
    exit 1
}
lassign $argv source target

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

if {[catch {open $source r} channel]} { fail "cannot read $source" }
set text [read $channel]
close $channel

# Scaled numbers
proc number {word} {
    if {![regexp -nocase {^([-+0-9.e]+?)(meg|[fpnumk])?$} $word -> value scale]} { fail "cannot read the number $word" }
    set factor [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $scale]]
    return [expr {$value * $factor}]
}

# ----------------------------------------------------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------------------------------------------------
set kept    {}
set groups  [dict create]
set fingers 0
foreach line [split [string trimright $text] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {![regexp -nocase {^x} [lindex $words 0]] || ![regexp {^sg13_(lv|hv)_[np]mos$} [lindex $words 5]]} {
        lappend kept $line
        continue
    }
    set values [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} { fail "cannot read '$word' in: $line" }
        dict set values $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} { fail "no $key in: $line" }
    }
    if {[dict exists $values ng] || [dict exists $values m]} { fail "a finger already has ng or m: $line" }
    set key [list {*}[lrange $words 1 5] [dict get $values l] [dict get $values w]]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create ng 0 w 0 ad 0 as 0 pd 0 ps 0 rest {}]
        dict set groups $key rest [dict remove $values w l ad as pd ps]
    }
    dict with groups $key {
        incr ng
        foreach name {w ad as pd ps} { set $name [expr {[set $name] + [number [dict get $values $name]]}] }
    }
    incr fingers
}
if {$fingers == 0} { fail "$source holds no transistor" }

# ----------------------------------------------------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------------------------------------------------
set devices {}
set count 0
dict for {key sums} $groups {
    lassign $key drain gate source body model length
    dict with sums {
        set line [format "Xf%d %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" $count \
            $drain $gate $source $body $model [expr {$w * 1e6}] $length $ng [expr {$ad * 1e12}] [expr {$as * 1e12}] \
            [expr {$pd * 1e6}] [expr {$ps * 1e6}]]
        dict for {name value} $rest { append line " $name=$value" }
    }
    lappend devices $line
    incr count
}

set ends [lsearch -regexp $kept {^\.ends}]
if {$ends < 0} { fail "$source has no .ends" }
set lines [linsert $kept $ends {*}$devices]
set lines [linsert $lines 1 "* $fingers fingers merged into $count devices by layout/merge_fingers.tcl"]

file mkdir [file dirname $target]
set channel [open $target w]
puts $channel [join $lines \n]
close $channel
puts "merge_fingers: $target, $fingers fingers in $count devices"
