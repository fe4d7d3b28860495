# DELIBERATE TEST BUGS (tests/test_hooks.py): the *_past cases put a stage of ours one grid step too close to a VDD via pad, in copies of a placed odb (the *_limit cases keep exactly the spacing).
# Power-grid clearance gate of block/check_place.tcl, its cases in one run.
# On a placed odb (ORFS 3_place): instance CLEAR_INST is moved along its
# row beside the nearest pad a VDD via stack puts on the bar layer
# (NRERL_PHASE_DROP_VIA's bottom layer) on its middle rail, so that its own
# shapes on that layer across the pad's height end exactly the layer's
# spacing from the pad: left of it (left_limit) and right of it
# (right_limit); left_past and right_past are one grid step (STEP_UM)
# closer. Each case is written to OUT_DIR/<case>.odb for check_place.tcl.
# Env: ODB (a copy of the odb), CLEAR_INST, STEP_UM, OUT_DIR, and the
# NRERL_* variables views/nrerl.mk exports.
# Prints: NRERL_CLEAR layer=<name> spacing=<um> pad=<x0> <y0> <x1> <y1> (um)
# boxes=<VDD boxes of that rectangle on the layer>, then per case
# NRERL_CLEAR_CASE <case> x=<um>.
read_db $::env(ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set layer [[[[ord::get_db] getTech] findVia $::env(NRERL_PHASE_DROP_VIA)] getBottomLayer]
set s [$layer getSpacing]
set step [expr { round($::env(STEP_UM) * $dbu) }]
set inst [$block findInst $::env(CLEAR_INST)]
if { $inst eq "NULL" } { error "clearance.tcl: no instance $::env(CLEAR_INST)" }
set bb [$inst getBBox]
set mid [expr { ([$bb yMin] + [$bb yMax]) / 2 }]

# VDD pads on the layer across the middle rail: the nearest one in x, and
# how many boxes have its rectangle (one per via of the stack with a pad there)
source [file join [file dirname [info script]] vdd_pads.tcl]
set pads [lmap pad [vdd_via_pads $block $layer] {
  expr { [lindex $pad 1] <= $mid && $mid <= [lindex $pad 3] ? $pad : [continue] } }]
set cx [expr { ([$bb xMin] + [$bb xMax]) / 2 }]
set pad [lindex [lsort -integer -index 0 [lmap p $pads { list [expr { abs(([lindex $p 0] + [lindex $p 2]) / 2 - $cx) }] $p }]] 0 1]
if { $pad eq "" } { error "clearance.tcl: no VDD pad on [$layer getName] across y=$mid" }
lassign $pad px0 py0 px1 py1
puts "NRERL_CLEAR layer=[$layer getName] spacing=[ord::dbu_to_microns $s] pad=[lmap v $pad { ord::dbu_to_microns $v }]\
 boxes=[llength [lsearch -all -exact $pads $pad]]"

# the instance's shapes on the layer across the pad's height, from its left edge
set left {}
set right {}
foreach iterm [$inst getITerms] {
  foreach shape [$iterm getGeometries] {
    lassign $shape l rect
    if { $l != $layer || [$rect yMax] < $py0 || [$rect yMin] > $py1 } { continue }
    lappend left [expr { [$rect xMin] - [$bb xMin] }]
    lappend right [expr { [$rect xMax] - [$bb xMin] }]
  }
}
set x_left [expr { $px0 - $s - [tcl::mathfunc::max {*}$right] }]
set x_right [expr { $px1 + $s - [tcl::mathfunc::min {*}$left] }]
$inst setPlacementStatus PLACED
foreach {case x} [list left_limit $x_left left_past [expr { $x_left + $step }] \
                    right_limit $x_right right_past [expr { $x_right - $step }]] {
  $inst setLocation $x [$bb yMin]
  write_db [file join $::env(OUT_DIR) $case.odb]
  puts "NRERL_CLEAR_CASE $case x=[ord::dbu_to_microns $x]"
}
