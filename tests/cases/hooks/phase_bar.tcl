# DELIBERATE TEST BUG (tests/test_hooks.py) for BAR_STEPS > 0: a phase track moved off the end of a phase bar in a copy of the flow's odb (at 0 the drop via's pad ends where the bar does).
# Bar gate of views/flow/phase_lines.tcl (NRL-0044), one case a run. On the
# flow's odb before global route (ORFS 4_cts): the top track (BAR_END=top)
# is moved to the top of the shortest phase bar on its phase less half the
# drop via's pad on the bar layer (NRERL_PHASE_DROP_VIA's bottom layer, its
# box in the tech), so the pad ends where the bar does; or the bottom track
# (BAR_END=bottom) to the highest bar bottom on its phase plus that half.
# Then it goes BAR_STEPS grid steps (STEP_UM) past that, off the bar, and
# the hook runs. The bars are the placed pin shapes of the phase pins
# (NRERL_PIN_OFFSETS) of our instances whose net is the track's phase.
# Env: ODB (a copy of the odb), NRERL_HOOK (phase_lines.tcl), BAR_END,
# BAR_STEPS, STEP_UM, and the NRERL_* variables views/nrerl.mk exports
# (NRERL_PHASE_TRACKS_UM is changed here).
# Prints: NRERL_BAR track=<k> y=<um> pins=<inst/pin whose bar ends there ...>,
# then the hook's own lines.
read_db $::env(ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set via [[[ord::get_db] getTech] findVia $::env(NRERL_PHASE_DROP_VIA)]
set bar_layer [$via getBottomLayer]
foreach box [$via getBoxes] {
  if { [$box getTechLayer] == $bar_layer } { set py [expr { ([$box yMax] - [$box yMin]) / 2 }] }
}
set step [expr { round($::env(STEP_UM) * $dbu) }]
set tracks $::env(NRERL_PHASE_TRACKS_UM)
set sorted [lsort -real -indices $tracks]
set top [expr { $::env(BAR_END) eq "top" }]
set k [lindex $sorted [expr { $top ? "end" : 0 }]]
set phase [lindex $::env(NRERL_PHASE_NETS) $k]

# bar end from the instance's bottom -> pins
set ends [dict create]
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] ni $::env(NRERL_CELLS) } { continue }
  set y0 [[$inst getBBox] yMin]
  foreach {pin -} $::env(NRERL_PIN_OFFSETS) {
    set iterm [$inst findITerm $pin]
    if { [[$iterm getNet] getName] ne $phase } { continue }
    foreach shape [$iterm getGeometries] {
      lassign $shape layer rect
      if { $layer != $bar_layer } { continue }
      dict lappend ends [expr { ($top ? [$rect yMax] : [$rect yMin]) - $y0 }] [$inst getName]/$pin
    }
  }
}
set sorted_ends [lsort -integer [dict keys $ends]]
if { $top } {
  set end [lindex $sorted_ends 0]
  set y [expr { $end - $py + $::env(BAR_STEPS) * $step }]
} else {
  set end [lindex $sorted_ends end]
  set y [expr { $end + $py - $::env(BAR_STEPS) * $step }]
}
set ::env(NRERL_PHASE_TRACKS_UM) [lreplace $tracks $k $k [ord::dbu_to_microns $y]]
puts "NRERL_BAR track=$k y=[ord::dbu_to_microns $y] pins=[dict get $ends $end]"
source $::env(NRERL_HOOK)
