# DELIBERATE TEST BUG (tests/test_hooks.py) for GAP_STEPS > 0: a phase track closer than its spacing to a VDD pad in a copy of the flow's odb (at 0 it keeps exactly the spacing).
# Spacing gate of views/flow/phase_lines.tcl (NRL-0047), one case a run. On
# the flow's odb before global route (ORFS 4_cts): phase track GAP_TRACK is
# moved to exactly its layer's spacing (NRERL_PHASE_LAYER) from the pad a
# VDD via stack puts on that layer on the middle rail, in the rows that hold
# our cells, where their lines run (from the row's first stage to the right
# of the core). A track below the rail keeps its line's top that far under
# the pad's bottom, one above keeps its line's bottom that far over the
# pad's top; then it goes GAP_STEPS grid steps (STEP_UM) closer and the
# hook runs.
# Env: ODB (a copy of the odb), NRERL_HOOK (phase_lines.tcl), GAP_TRACK,
# GAP_STEPS, STEP_UM, and the NRERL_* variables views/nrerl.mk exports
# (NRERL_PHASE_TRACKS_UM is changed here).
# Prints: NRERL_GAP track=<k> y=<um> line=<um> rows=<row bottoms, um>, then
# the hook's own lines.
read_db $::env(ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set layer [[[ord::get_db] getTech] findLayer $::env(NRERL_PHASE_LAYER)]
set s [$layer getSpacing]
set half [expr { round($::env(NRERL_PHASE_LINE_UM) * $dbu) / 2 }]
set step [expr { round($::env(STEP_UM) * $dbu) }]
set k $::env(GAP_TRACK)
set tracks $::env(NRERL_PHASE_TRACKS_UM)

# rows holding our cells: bottom -> first stage's x; the middle rail's
# height in the row (our cells are a double row tall)
set rows [dict create]
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] ni $::env(NRERL_CELLS) } { continue }
  set bb [$inst getBBox]
  set rail [expr { [[$inst getMaster] getHeight] / 2 }]
  if { ![dict exists $rows [$bb yMin]] || [$bb xMin] < [dict get $rows [$bb yMin]] } {
    dict set rows [$bb yMin] [$bb xMin]
  }
}
# VDD pads on the layer across a middle rail where a line runs: their
# y-spans from the row's bottom
set core [$block getCoreArea]
set spans {}
source [file join [file dirname [info script]] vdd_pads.tcl]
foreach box [vdd_via_pads $block $layer] {
  lassign $box bx0 by0 bx1 by1
  dict for {ry x} $rows {
    set y0 [expr { $by0 - $ry }]
    set y1 [expr { $by1 - $ry }]
    if { $y0 <= $rail && $rail <= $y1 && $x <= $bx0 && $bx1 <= [$core xMax] } {
      lappend spans [list $y0 $y1 $ry]
    }
  }
}
if { $spans eq "" } { error "phase_gap.tcl: no VDD pad on [$layer getName] where a phase line runs" }

if { [lindex $tracks $k] * $dbu < $rail } {
  set pad [tcl::mathfunc::min {*}[lmap p $spans { lindex $p 0 }]]
  set y [expr { $pad - $s - $half + $::env(GAP_STEPS) * $step }]
} else {
  set pad [tcl::mathfunc::max {*}[lmap p $spans { lindex $p 1 }]]
  set y [expr { $pad + $s + $half - $::env(GAP_STEPS) * $step }]
}
set ::env(NRERL_PHASE_TRACKS_UM) [lreplace $tracks $k $k [ord::dbu_to_microns $y]]
puts "NRERL_GAP track=$k y=[ord::dbu_to_microns $y] line=[ord::dbu_to_microns [expr { 2 * $half }]]\
 rows=[lsort -unique -real [lmap p $spans { ord::dbu_to_microns [lindex $p 2] }]]"
source $::env(NRERL_HOOK)
