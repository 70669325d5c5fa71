# ----------------------------------------------------------------------------------------------------------------------
# pending.tcl : test cases listed as misses in signoff/pending, and each case's verdict
# ----------------------------------------------------------------------------------------------------------------------
proc listed_misses {} {
    set found {}
    if {![file exists signoff/pending]} { return $found }
    set fd [open signoff/pending]
    foreach line [split [read $fd] \n] {
        if {[regexp {^tests:(\S+)\s+\S} $line -> name]} { lappend found $name }
    }
    close $fd
    return $found
}

# Prints a case's verdict: PASS with no faults (and what it shows), MISS when it is listed, else FAIL. Returns 1 for a
# FAIL, which fails the run, and 0 otherwise.
proc verdict {name faults misses {shown ""}} {
    if {[llength $faults] == 0} {
        puts "PASS  $name$shown"
        return 0
    }
    if {$name in $misses} {
        puts "MISS  $name (listed in signoff/pending): [join $faults {; }]"
        return 0
    }
    puts "FAIL  $name: [join $faults {; }]"
    return 1
}

