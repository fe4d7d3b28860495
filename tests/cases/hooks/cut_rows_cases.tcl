# DELIBERATE TEST BUGS (tests/test_hooks.py): each case but none plants one VDD shape in a copy of the flow's power-grid odb, for the hook to cut our rows around.
# Gate of views/flow/cut_rows.tcl, case by case in one run. On the flow's
# power-grid odb (ORFS 2_4_floorplan_pdn, rows as the run cut them) each case
# adds one shape of VDD on the bar layer (the drop via's bottom layer), the
# size of the pad a VDD via stack puts there, in the lowest row of our site;
# runs the hook, prints the rows of our site, then takes the shape away and
# puts the rows back as they were. B is the site boundary in the middle of
# that row, s the layer's spacing, band the y-span of our cells' shapes on
# the layer, in the row (either orientation):
#   none         no shape: the rows the other cases are compared with
#   left_limit   across the row's middle rail, left edge at B + s
#   left_past    the same one grid step (STEP_UM) to the left
#   right_limit  across the middle rail, right edge at B - s
#   right_past   the same one step to the right
#   low_limit    x of left_limit, top edge at the band's bottom - s
#   low_past     the same one step up
#   high_limit   x of left_limit, bottom edge at the band's top + s
#   high_past    the same one step down
#   rail         x of left_past, centred on the row's outer (VSS) rail,
#                as the VSS stripes' via stacks are
# Env: ODB (a copy of the odb), NRERL_HOOK (cut_rows.tcl), STEP_UM, and the
# NRERL_* variables views/nrerl.mk exports.
# Prints (dbu):
#   NRERL_CUT_GEOM site_w=<w> spacing=<s> band=<lo>,<hi> boundary=<B> row=<y>
#   NRERL_CUT_CASE <case> <x0> <y0> <x1> <y1>   (no line for none)
#   NRERL_CUT_ROW <case> <x> <y> <sites>         every row of our site after the hook
read_db $::env(ODB)
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set layer [[$tech findVia $::env(NRERL_PHASE_DROP_VIA)] getBottomLayer]
set s [$layer getSpacing]
set step [expr { round($::env(STEP_UM) * [$block getDbUnitsPerMicron]) }]

# the hook as the flow sources it, its variables apart from ours
proc run_hook { } { source $::env(NRERL_HOOK) }

# our rows as the run left them
set saved {}
foreach row [$block getRows] {
  if { [[$row getSite] getName] ne $::env(NRERL_SITE) } { continue }
  lappend saved [list [$row getName] [$row getSite] {*}[$row getOrigin] [$row getOrient] [$row getSiteCount]]
}
proc restore_rows { block saved } {
  foreach row [$block getRows] {
    if { [[$row getSite] getName] eq $::env(NRERL_SITE) } { odb::dbRow_destroy $row }
  }
  foreach r $saved {
    lassign $r name site x y orient n
    odb::dbRow_create $block $name $site $x $y $orient HORIZONTAL $n [$site getWidth]
  }
}

# the lowest row of our site (its longest segment) and its middle boundary
set row [lindex [lsort -index 3 -integer [lsort -index 5 -integer -decreasing $saved]] 0]
lassign $row - site rx ry - n
set w [$site getWidth]
set h [$site getHeight]
set b [expr { $rx + ($n / 2) * $w }]

# the band: our cells' non-power shapes on the layer, either orientation
set lo $h
set hi 0
foreach name $::env(NRERL_CELLS) {
  set master [[ord::get_db] findMaster $name]
  set boxes [$master getObstructions]
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] in {POWER GROUND} } { continue }
    foreach mpin [$mterm getMPins] { lappend boxes {*}[$mpin getGeometry] }
  }
  foreach box $boxes {
    if { [$box getTechLayer] != $layer } { continue }
    set lo [expr { min($lo, [$box yMin], $h - [$box yMax]) }]
    set hi [expr { max($hi, [$box yMax], $h - [$box yMin]) }]
  }
}

# a VDD stripe's via stack: its pad on the layer across the row's middle rail
set mid [expr { $ry + $h / 2 }]
set core [$block getCoreArea]
set pad ""
source [file join [file dirname [info script]] vdd_pads.tcl]
foreach box [vdd_via_pads $block $layer] {
  lassign $box bx0 by0 bx1 by1
  if { $by0 <= $mid && $mid <= $by1 && [$core xMin] <= $bx0 && $bx1 <= [$core xMax] } {
    set pad [list $by0 [expr { $bx1 - $bx0 }] [expr { $by1 - $by0 }]]
  }
}
if { $pad eq "" } { error "cut_rows_cases.tcl: no VDD via pad on [$layer getName] across y=$mid" }
lassign $pad py0 pw ph
puts "NRERL_CUT_GEOM site_w=$w spacing=$s band=$lo,$hi boundary=$b row=$ry"

set x0 [expr { $b + $s }]
set cases [dict create none {} \
  left_limit [list $x0 $py0] \
  left_past [list [expr { $x0 - $step }] $py0] \
  right_limit [list [expr { $b - $s - $pw }] $py0] \
  right_past [list [expr { $b - $s - $pw + $step }] $py0] \
  low_limit [list $x0 [expr { $ry + $lo - $s - $ph }]] \
  low_past [list $x0 [expr { $ry + $lo - $s - $ph + $step }]] \
  high_limit [list $x0 [expr { $ry + $hi + $s }]] \
  high_past [list $x0 [expr { $ry + $hi + $s - $step }]] \
  rail [list [expr { $x0 - $step }] [expr { $ry - $ph / 2 }]]]
dict for {case at} $cases {
  set swire ""
  if { $at ne "" } {
    lassign $at x y
    set swire [odb::dbSWire_create [$block findNet VDD] ROUTED]
    odb::dbSBox_create $swire $layer $x $y [expr { $x + $pw }] [expr { $y + $ph }] STRIPE
    puts "NRERL_CUT_CASE $case $x $y [expr { $x + $pw }] [expr { $y + $ph }]"
  }
  run_hook
  foreach r [$block getRows] {
    if { [[$r getSite] getName] eq $::env(NRERL_SITE) } {
      puts "NRERL_CUT_ROW $case [join [$r getOrigin]] [$r getSiteCount]"
    }
  }
  if { $swire ne "" } { odb::dbSWire_destroy $swire }
  restore_rows $block $saved
}
