# ----------------------------------------------------------------------------------------------------------------------
# command.tcl : what the project's own bench commands share (benches/iq/run.tcl, benches/model/run.tcl)
# ----------------------------------------------------------------------------------------------------------------------
# The settings that signoff passes, files, the run folder's start-up file and the levels above the cells, and ngspice
# runs in the background of the run folder, one thread each. signoff runs a command from the project's root, which
# is bench::root. A command sets bench::name (for its messages) and bench::dir (its run folder) and imports fail,
# setting, write_file and read_file.

namespace eval bench {
    variable name       bench
    variable dir        {}
    variable background {}
    variable root       [pwd]
    variable pdk_root   [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable stdcells   $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell
    namespace export fail setting write_file read_file
}

# Stop the runs still going, print the message and exit non-zero
proc bench::fail {message} {
    variable name
    variable dir
    variable background
    foreach run $background {
        catch {
            set fd [open $dir/$run.pid]
            set pid [string trim [read $fd]]
            close $fd
            if {![file exists $dir/$run.rc]} { exec kill $pid }
        }
    }
    puts stderr "$name bench: $message"
    exit 1
}

# A setting that signoff passes as SIGNOFF_<key>, which must be set and not empty
proc bench::setting {key} {
    global env
    if {![info exists env(SIGNOFF_$key)] || $env(SIGNOFF_$key) eq ""} { fail "SIGNOFF_$key is not set" }
    return $env(SIGNOFF_$key)
}

proc bench::write_file {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

proc bench::read_file {path} {
    if {![file exists $path]} { fail "no file $path" }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# The run folder's ngspice start-up file: one thread, the kit's compiled models, the project's root on the source
# path, and any further lines
proc bench::spiceinit {args} {
    variable dir
    variable root
    variable pdk_root
    set osdi $pdk_root/ihp-sg13g2/libs.tech/ngspice/osdi
    set lines [list "set num_threads=1" "set ng_nomodcheck" {*}$args \
        "osdi $osdi/mosvar.osdi" "osdi $osdi/psp103.osdi" "osdi $osdi/psp103_nqs.osdi" "osdi $osdi/r3_cmc.osdi" \
        "setcs sourcepath = ( \$sourcepath '$root' )"]
    write_file $dir/.spiceinit [join $lines \n]\n
}

# The levels above the cells, from the files of spice/ given, with the sequencer's compiled path resolved. Their
# includes of the drawn blocks, the header, the clamp core and the power-good block, are left out (the netlist that
# signoff passes holds them), and so is the analog core's, which the bench gives among its files. Any other include
# fails, since the bench would not know of it.
proc bench::levels {files} {
    variable name
    variable root
    set levels "* The levels above the cells, from spice/ (the $name bench)\n"
    foreach file $files {
        set text [read_file $root/$file]
        set text [regsub -all -line {^\.include\s+spice/hood_(esd|header|pg|core)\.spice\s*$} $text "* (included apart)"]
        append levels [string map [list {$ROOT} $root] $text]
    }
    if {[regexp -line {^\.include} $levels]} { fail "spice/ includes more than the $name bench knows of" }
    return $levels
}

# Start the deck at path in the run folder, in the background: its log, process id and exit code go to NAME.log,
# NAME.pid and NAME.rc, NAME being the deck's name without its extension. Returns NAME.
proc bench::start {path} {
    variable dir
    variable background
    set deck [file tail $path]
    file copy -force $path $dir/$deck
    set run [file rootname $deck]
    file delete -force $dir/$run.rc $dir/$run.log $dir/$run.pid
    exec sh -c "cd '$dir' && { SPICE_USERINIT_DIR='$dir' ngspice -b $deck > $run.log 2>&1 & echo \$! > $run.pid;\
        wait \$!; echo \$? > $run.rc; }" &
    lappend background $run
    return $run
}

# A started run's exit code once it has ended, or nothing while it runs
proc bench::ended {run} {
    variable dir
    variable background
    if {![file exists $dir/$run.rc]} { return {} }
    after 50
    set background [lsearch -all -inline -not -exact $background $run]
    return [string trim [read_file $dir/$run.rc]]
}

# Wait for a started run to end, at most the minutes given: its exit code
proc bench::wait {run minutes} {
    set limit [expr {[clock seconds] + 60 * $minutes}]
    while {[set code [ended $run]] eq {}} {
        if {[clock seconds] > $limit} { fail "$run ran over $minutes minutes" }
        after 200
    }
    return $code
}
