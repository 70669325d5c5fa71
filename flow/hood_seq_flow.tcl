# ----------------------------------------------------------------------------------------------------------------------
# hood_seq_flow.tcl : the sequencer through the kit's OpenROAD flow, routed and timed at its slow and fast corners
# ----------------------------------------------------------------------------------------------------------------------
# From the project's root: tclsh flow/hood_seq_flow.tcl [WORK]
# WORK is $SIGNOFF_DIR under signoff and build/flow by hand; it holds the flow's configuration and all that it writes.
# Prints route_violations and the four worst slacks as "name = number", and exits non-zero if the flow fails or a
# figure can't be read.

set root     [file dirname [file dirname [file normalize [info script]]]]
set flow     $::env(FLOW_HOME)
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit_lib  $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set rcx      $pdk_root/ihp-sg13g2/libs.tech/librelane/openrcx
set sdc      $root/flow/hood_seq.sdc
set work     [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "$root/build/flow"}]
if {$argc} { set work [lindex $argv 0] }
set work     [file normalize $work]
set results  $work/results/ihp-sg13g2/hood_seq/base
set check    $work/check

# Each corner: its Liberty, and the kit's extraction rules for it (slow with maximum RC, fast with minimum)
set corners [dict create \
    slow [list $kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib $rcx/ihp-sg13g2.max.magic.rules] \
    fast [list $kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib $rcx/ihp-sg13g2.min.magic.rules]]

proc fail {message} { puts stderr "hood_seq_flow: $message"; exit 1 }
proc write {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }
proc slurp {path} { set f [open $path]; set text [read $f]; close $f; return $text }

# A fresh start: nothing of an earlier run can stand in for a figure.
foreach dir {logs objects reports results check} { file delete -force $work/$dir }
file mkdir $check

# Routing tracks on the cells' grid (0.48 um sites, 3.78 um rows of nine 0.42 um tracks) up to Metal5
write $work/make_tracks.tcl {foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
}
write $work/fastroute.tcl {set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_routing_layers -signal Metal2-Metal5
}
# After the tree: the port budgets taken against it, then setup and hold repair at both corners
write $work/post_cts.tcl [string map [list @SDC@ $sdc] {set ::clock_tree_built 1
read_sdc @SDC@
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
}]

# The flow's configuration. The clock gates, the wake gate on CLK and the state's behind it, are the kit's,
# instantiated in the RTL; the flow keeps the cell from its own use.
write $work/config.mk [string map [list @ROOT@ $root @SDC@ $sdc @LIB@ $kit_lib @WORK@ $work \
        @SLOW@ [lindex [dict get $corners slow] 0] @FAST@ [lindex [dict get $corners fast] 0]] {
export DESIGN_NAME            = hood_seq
export DESIGN_NICKNAME        = hood_seq
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = @ROOT@/rtl/hood_seq.sv
export SDC_FILE               = @SDC@
export SYNTH_HDL_FRONTEND     = slang
export ABC_CLOCK_PERIOD_IN_PS = 40000

export LIB_FILES              = @LIB@/sg13g2_stdcell_typ_1p20V_25C.lib
export TYP_LIB_FILES          = @LIB@/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS                = slow fast
export SLOW_LIB_FILES         = @SLOW@
export FAST_LIB_FILES         = @FAST@

export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = @WORK@/make_tracks.tcl
export FASTROUTE_TCL          = @WORK@/fastroute.tcl
# Pins fixed where the macro's wires meet them (layout/hood.tcl)
export IO_CONSTRAINTS         = @ROOT@/flow/hood_seq_pins.tcl

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = @WORK@/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# Plain fill only: decap cells break M1.b.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED                = 1
export NUM_CORES              = 2
}]

# The flow, synthesis to GDS and the abstract
# Its goals run in order: under a parallel make (make test runs -j2) the inherited job server ran finish and
# generate_abstract at once, and the floorplan found no SDC.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain env($name) }
set make [list make -C $flow DESIGN_CONFIG=$work/config.mk WORK_HOME=$work FLOW_VARIANT=base]
if {[catch {exec {*}$make finish generate_abstract >& $work/flow.log}]} { fail "the flow failed, see $work/flow.log" }
foreach file {6_final.odb 6_final.gds hood_seq.lef} {
    if {![file exists $results/$file]} { fail "the flow wrote no $results/$file" }
}

# Sessions on the final layout, each in a fresh openroad
proc session {name text} {
    global check
    write $check/$name.tcl $text
    if {[catch {exec openroad -exit -no_init -threads 2 $check/$name.tcl >& $check/$name.log}]} {
        fail "openroad failed, see $check/$name.log"
    }
    return [slurp $check/$name.log]
}
proc figure {log name} {
    global check
    if {![regexp -line "^hood: $name = (-?\[0-9.\]+(?:e-?\[0-9\]+)?)\$" $log -> value]} { fail "no $name in $check" }
    return $value
}

# The router's checker, afresh on the final layout with its fill cells; and the layout's size
set log [session drc [string map [list @ODB@ $results/6_final.odb @RPT@ $check/drc.rpt] {
read_db @ODB@
drt::check_drc -output_file @RPT@
set block [ord::get_db_block]
set um    [$block getDbUnitsPerMicron]
set cells 0
foreach inst [$block getInsts] { if {[[$inst getMaster] getType] ne "CORE_SPACER"} { incr cells } }
puts "hood: die_width_um = [expr {[[$block getDieArea] dx] / double($um)}]"
puts "hood: die_height_um = [expr {[[$block getDieArea] dy] / double($um)}]"
puts "hood: cells = $cells"
}]]
if {![file exists $check/drc.rpt]} { fail "the router's checker wrote no report" }
set figures [dict create route_violations [regexp -all -line {^\s*violation type:} [slurp $check/drc.rpt]]]
foreach name {die_width_um die_height_um cells} { set size($name) [figure $log $name] }

# One OpenSTA session for each corner, with that corner's Liberty alone and the layout extracted by its rules
dict for {corner files} $corners {
    lassign $files lib rules
    set log [session sta_$corner [string map [list @ODB@ $results/6_final.odb @LIB@ $lib @RULES@ $rules @SDC@ $sdc \
            @SPEF@ $check/6_final_$corner.spef @CORNER@ $corner] {
read_db @ODB@
read_liberty @LIB@
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file @RULES@
write_spef @SPEF@
set ::clock_tree_built 1
read_sdc @SDC@
read_spef @SPEF@
check_setup -verbose
# The wake gate's enable, EN and RST_N through one gate, must be timed against CLK by the cell's setup arc, within the
# asynchronous inputs' bound, or the gate could open on a partial phase that no check sees.
if {![llength [find_timing_paths -to [get_pins wake_gate/GATE] -path_delay max]]} {
    error "no timed path to the wake gate's enable"
}
report_checks -to [get_pins wake_gate/GATE] -path_delay max -digits 3
puts "hood: setup_slack_@CORNER@_ns = [format %.4f [worst_slack -max]]"
puts "hood: hold_slack_@CORNER@_ns = [format %.4f [worst_slack -min]]"
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
}]]
    foreach name [list setup_slack_${corner}_ns hold_slack_${corner}_ns] { dict set figures $name [figure $log $name] }
}

dict for {name value} $figures { puts "$name = $value" }
puts "hood_seq layout: $size(die_width_um) x $size(die_height_um) um, $size(cells) cells (fill aside)"
puts "hood_seq views: $results/6_final.gds $results/6_final.odb $results/hood_seq.lef"
