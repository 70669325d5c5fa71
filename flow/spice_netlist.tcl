# ----------------------------------------------------------------------------------------------------------------------
# spice_netlist.tcl : gate-level Verilog netlist to a SPICE subcircuit
# ----------------------------------------------------------------------------------------------------------------------
# Run from the project root: tclsh flow/spice_netlist.tcl [netlist.v [out.spice]]

set pdk_root   [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set cell_spice $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set netlist    [expr {$argc > 0 ? [lindex $argv 0] : "build/syn/hood_seq.v"}]
set out_file   [expr {$argc > 1 ? [lindex $argv 1] : "build/syn/hood_seq.spice"}]

# Outputs that may stay unconnected (a flop's Q_N, the clock tree's dummy loads), each then gets a node of its own
set may_float {Q_N X Y}

proc fail {message} {
    puts stderr "spice_netlist: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------------------------------------------------
# Kit cells: pin order of each .subckt
# ----------------------------------------------------------------------------------------------------------------------
set subckt_pins [dict create]
foreach line [split [read_text $cell_spice] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set subckt_pins $cell [regexp -all -inline {\S+} $pins]
    }
}
if {[dict size $subckt_pins] == 0} { fail "no .subckt in $cell_spice" }

# ----------------------------------------------------------------------------------------------------------------------
# Netlist: ports, aliases and cell instances
# ----------------------------------------------------------------------------------------------------------------------
# Net keys drop the escape of a Verilog identifier, so \timer[3] and timer[3] are one net.
proc net_key {token} {
    set token [string trim $token]
    if {[string index $token 0] eq "\\"} { set token [string range $token 1 end] }
    return [string trim $token]
}

set text [read_text $netlist]
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text
regsub -all {\mendmodule\M} $text {;} text

set module    ""
set port_list {}
set port_bits [dict create]
set aliases   {}
set instances {}

foreach statement [split $text ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq ""} continue

    if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> module ports]} {
        foreach port [split $ports ","] { lappend port_list [net_key $port] }
    } elseif {[regexp {^(input|output|inout) (?:\[(\d+):(\d+)\] )?(.*)$} $statement -> dir msb lsb names]} {
        foreach name [split $names ","] {
            set name [net_key $name]
            if {$msb eq ""} {
                dict set port_bits $name [list $name]
            } else {
                set bits {}
                set step [expr {$msb >= $lsb ? -1 : 1}]
                for {set bit $lsb} {1} {incr bit [expr {-$step}]} {
                    lappend bits "$name\[$bit\]"
                    if {$bit == $msb} break
                }
                dict set port_bits $name $bits
            }
        }
    } elseif {[regexp {^wire } $statement]} {
        continue
    } elseif {[regexp {^assign (.+?) = (.+)$} $statement -> lhs rhs]} {
        lappend aliases [list [net_key $lhs] [net_key $rhs]]
    } elseif {[regexp {^(\S+) (\\?\S+) ?\((.*)\)$} $statement -> cell name body]} {
        set pins [dict create]
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
            set net [net_key $net]
            if {$net ne ""} { dict set pins $pin $net }
        }
        lappend instances [list $cell [net_key $name] $pins]
    } else {
        fail "cannot read statement: $statement"
    }
}
if {$module eq ""} { fail "no module in $netlist" }

# ----------------------------------------------------------------------------------------------------------------------
# Node names
# ----------------------------------------------------------------------------------------------------------------------
# Port bits are named NAME or NAME<bit> in capitals; an assign joins two nets under one name.
set node [dict create]
set ports {VDD VSS}
foreach port $port_list {
    if {![dict exists $port_bits $port]} { fail "port $port has no direction" }
    set bits [dict get $port_bits $port]
    foreach bit $bits {
        if {[llength $bits] == 1} {
            set spice_name [string toupper $port]
        } else {
            regexp {\[(\d+)\]$} $bit -> index
            set spice_name [string toupper $port]$index
        }
        dict set node $bit $spice_name
        lappend ports $spice_name
    }
}

proc sanitise {key} {
    return [regsub -all {[^A-Za-z0-9_]} $key _]
}

# Nodes already taken, compared without case as SPICE does
set taken [dict create]
foreach port $ports { dict set taken [string tolower $port] 1 }

proc node_of {key} {
    global node taken
    if {[dict exists $node $key]} { return [dict get $node $key] }
    if {[regexp {^\d+'[bh]} $key]} { fail "constant $key left in the netlist" }
    set base [sanitise $key]
    set name $base
    set suffix 1
    while {[dict exists $taken [string tolower $name]]} { set name ${base}_[incr suffix] }
    dict set taken [string tolower $name] 1
    dict set node $key $name
    return $name
}

foreach alias $aliases {
    lassign $alias lhs rhs
    set lhs_port [dict exists $node $lhs]
    set rhs_port [dict exists $node $rhs]
    if {$lhs_port && $rhs_port} { fail "assign joins two ports, $lhs and $rhs" }
    if {$rhs_port} {
        dict set node $lhs [dict get $node $rhs]
    } else {
        dict set node $rhs [node_of $lhs]
    }
}

# ----------------------------------------------------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------------------------------------------------
set rule [string repeat - 118]
set lines [list "* $rule" \
                "* [file tail $out_file] : $module as sg13g2 standard cells" \
                "* $rule" \
                "* Generated by flow/spice_netlist.tcl from $netlist, do not edit." \
                "* Pin order of each cell follows sg13g2_stdcell.spice." \
                "" \
                ".subckt $module $ports"]

set cells [dict create]
foreach instance $instances {
    lassign $instance cell name pins
    if {![dict exists $subckt_pins $cell]} { fail "cell $cell of $name is not in the kit" }
    set nodes {}
    foreach pin [dict get $subckt_pins $cell] {
        if {$pin in {VDD VSS}} {
            lappend nodes $pin
        } elseif {[dict exists $pins $pin]} {
            lappend nodes [node_of [dict get $pins $pin]]
            dict unset pins $pin
        } elseif {$pin in $may_float} {
            lappend nodes [node_of "nc_${name}_$pin"]
        } else {
            fail "pin $pin of $name ($cell) is not connected"
        }
    }
    if {[dict size $pins] > 0} { fail "$name ($cell) has no pin [dict keys $pins]" }
    lappend lines "X[sanitise $name] $nodes $cell"
    dict incr cells $cell
}
lappend lines ".ends $module" ""

set cell_count [llength $instances]
set lines [linsert $lines 5 "* $cell_count cells"]

file mkdir [file dirname $out_file]
set channel [open $out_file w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "spice_netlist: $out_file, $cell_count cells"
