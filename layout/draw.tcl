# ----------------------------------------------------------------------------------------------------------------------
# draw.tcl : drawing helpers that the layout scripts share (hood_esd.tcl, hood_header.tcl, hood_pg.tcl)
# ----------------------------------------------------------------------------------------------------------------------
# Sourced by each script in Magic, run from the project's root. Lengths are in um, on the 5 nm grid.

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layers x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    foreach layer $layers {paint $layer}
}

proc move_to {name x y {turn 0}} {
    select cell $name
    if {$turn} {clockwise $turn}
    move to [um $x] [um $y]
    set bbox [box values]
    select clear
    return $bbox
}

proc tie {x1 y1 x2 y2 {diffusion psd} {contact psc}} {
    rect [list $diffusion m1] $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# Via2 from each Metal2 column to the band over half of it. With lower set, odd columns take the lower band.
proc column_vias {x y pitch count span lower gap} {
    lassign $span bottom top
    set middle [expr {($bottom + $top) / 2}]
    for {set column 0} {$column <= $count} {incr column} {
        set left [expr {$x + $column * $pitch}]
        if {$column % 2 == $lower} {
            rect via2 $left [expr {$y + $bottom + 0.05}] [expr {$left + 0.2}] [expr {$y + $middle - $gap / 2 - 0.05}]
        } else {
            rect via2 $left [expr {$y + $middle + $gap / 2 + 0.05}] [expr {$left + 0.2}] [expr {$y + $top - 0.05}]
        }
    }
}

# Boxes appended to the last structure of a GDS file, as BOUNDARY, LAYER, DATATYPE, XY (nm) and ENDEL records
proc gds_add {file boxes} {
    set tail [binary format S4 {4 1792 4 1024}]
    set handle [open $file r+]
    fconfigure $handle -translation binary
    seek $handle -8 end
    if {[read $handle 8] ne $tail} {error "$file does not end in ENDSTR ENDLIB"}
    seek $handle -8 end
    foreach {layer datatype x1 y1 x2 y2} $boxes {
        set points [lmap value [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {expr {round($value * 1000)}}]
        puts -nonewline $handle [binary format S10I10S2 [list 4 2048 6 3330 $layer 6 3586 $datatype 44 4099] \
            $points {4 4352}]
    }
    puts -nonewline $handle $tail
    close $handle
}
