#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------------------------------
# seqtb.tcl : the sequencer's command bench: the self-checking bench around the model, and the reset test
# ----------------------------------------------------------------------------------------------------------------------
# Run from the project root: tclsh tb/seqtb.tcl [DIR]
# It works in $SIGNOFF_DIR, else in DIR, else in build/seqtb. It compiles and runs, in Icarus:
#   tb/hood_seq_tb.sv        rtl/hood_seq.sv with its kit cells: once with model/hood_rnm.sv for the cases on
#                            the model, once without it for the cases that drive pg_raw directly
#   tb/hood_seq_reset_tb.sv  build/syn/hood_seq.v (make syn) on the kit's cell models
# and prints the figures
#   failures         failed checks of all three runs (seqtb.failures, row seq_bench)
#   unknown_outputs  outputs unknown at the reset test's checks (seqtb.unknown_outputs, row seq_reset)
# with the counts behind them. It exits non-zero, printing no figure, when a compile or a run fails, when the netlist
# is missing or older than its sources, or when a figure is missing, repeated or not a count: a check that can't run
# never passes.

namespace eval seqtb {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Icarus cannot take the kit models' ifnone paths and says so once for each; that one message is dropped.
    variable ifnone "sorry: ifnone with an edge-sensitive path is not supported"
}

# The kit's cell models: the wake and clock gates for the bench, every cell for the netlist
proc seqtb::cell_models {} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set dir [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    return [list [file join $dir sg13g2_udp.v] [file join $dir sg13g2_stdcell.v]]
}

# One count printed by a bench as "NAME = N": exactly once, a whole number
proc seqtb::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=(.*)\$" $line -> value]} { lappend values [string trim $value] }
    }
    if {[llength $values] == 0} { error "$name is missing" }
    if {[llength $values] > 1} { error "$name is printed [llength $values] times" }
    set value [lindex $values 0]
    if {![regexp {^[0-9]+$} $value]} { error "$name is not a count: '$value'" }
    return [scan $value %d]
}

# The bench's figures: its failed checks, and the cases it ran (at least one)
proc seqtb::read_bench {text} {
    set cases [figure $text cases]
    if {$cases == 0} { error "the bench ran no case" }
    return [dict create failures [figure $text failures] cases $cases]
}

# The reset test's figures; a run that did not start from unknown flops, or checked nothing, tested nothing.
proc seqtb::read_reset {text} {
    set figures [dict create]
    foreach name {runs checks unknown_at_powerup unknown_outputs failures} {
        dict set figures $name [figure $text $name]
    }
    if {[dict get $figures runs] == 0 || [dict get $figures checks] == 0} { error "the reset test checked nothing" }
    if {[dict get $figures unknown_at_powerup] == 0} {
        error "the netlist's outputs were not unknown at power-up, so the reset test did not start from unknown flops"
    }
    return $figures
}

# The netlist must exist and be no older than what it is made from.
proc seqtb::check_fresh {netlist sources} {
    if {![file exists $netlist]} { error "$netlist is missing: run make syn" }
    foreach source $sources {
        if {[file mtime $source] > [file mtime $netlist]} { error "$netlist is older than $source: run make syn" }
    }
}

# iverilog; its messages, less the kit's ifnone notices, are printed. OPTIONS go before the sources (-P...).
proc seqtb::compile {top out sources {options {}}} {
    variable ifnone
    set code [catch {exec iverilog -g2012 -s $top -o $out {*}$options {*}$sources 2>@1} text]
    foreach line [split $text \n] {
        if {$line ne "" && [string first $ifnone $line] < 0} { puts "iverilog: $line" }
    }
    if {$code || ![file exists $out]} { error "compiling $top failed" }
}

# vvp; the run's output is written to LOG and returned
proc seqtb::simulate {vvp log} {
    set code [catch {exec vvp -n $vvp 2>@1} text]
    set fd [open $log w]
    puts $fd $text
    close $fd
    if {$code} { error "running [file tail $vvp] failed (see $log)" }
    return $text
}

# A bench's lines for the log, less its figures: only this script's figures are read as the bench's.
proc seqtb::echo {prefix text} {
    foreach line [split $text \n] {
        if {[regexp {^\s*\w+\s*=} $line] || [regexp {\$finish called} $line] || $line eq ""} { continue }
        puts "$prefix$line"
    }
}

proc seqtb::main {argv} {
    variable root
    global env
    cd $root
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set dir $env(SIGNOFF_DIR)
    } elseif {[llength $argv] > 0} {
        set dir [lindex $argv 0]
    } else {
        set dir build/seqtb
    }
    file mkdir $dir
    set cells [cell_models]

    # The bench: the cases on the model, then those that drive pg_raw directly
    set bench [dict create cases 0 failures 0]
    foreach {part with_model sources} [list \
            model  1 [list tb/hood_seq_tb.sv rtl/hood_seq.sv model/hood_rnm.sv {*}$cells] \
            direct 0 [list tb/hood_seq_tb.sv rtl/hood_seq.sv {*}$cells]] {
        set vvp [file join $dir hood_seq_tb_$part.vvp]
        file delete -force $vvp
        compile hood_seq_tb $vvp $sources [list -Phood_seq_tb.WITH_MODEL=$with_model]
        set text [simulate $vvp [file join $dir hood_seq_tb_$part.log]]
        echo "" $text
        set figures [read_bench $text]
        dict incr bench cases [dict get $figures cases]
        dict incr bench failures [dict get $figures failures]
    }

    # The reset test on the synthesised netlist
    set netlist build/syn/hood_seq.v
    check_fresh $netlist {rtl/hood_seq.sv flow/synth.tcl}
    set vvp [file join $dir hood_seq_reset_tb.vvp]
    file delete -force $vvp
    compile hood_seq_reset_tb $vvp [list tb/hood_seq_reset_tb.sv $netlist {*}$cells]
    set text [simulate $vvp [file join $dir hood_seq_reset_tb.log]]
    echo "reset: " $text
    set reset [read_reset $text]

    puts "cases = [dict get $bench cases]"
    puts "bench_failures = [dict get $bench failures]"
    puts "reset_checks = [dict get $reset checks]"
    puts "reset_failures = [dict get $reset failures]"
    puts "failures = [expr {[dict get $bench failures] + [dict get $reset failures]}]"
    puts "unknown_outputs = [dict get $reset unknown_outputs]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {seqtb::main $argv} message]} {
        puts "error: $message"
        exit 1
    }
}
