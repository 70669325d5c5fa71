# ----------------------------------------------------------------------------------------------------------------------
# pending.tcl : test cases listed as misses in signoff/pending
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
