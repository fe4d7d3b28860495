# DELIBERATE TEST BUG (tests/test_block.py, the stripe run without the fix): our rows made whole again and a stage moved onto a VDD stripe.
# PRE_DETAIL_PLACE hook of the stripe test without the fix: make the rows of
# our site whole again, as they were before views/flow/cut_rows.tcl cut them,
# then move a stage onto a VDD stripe (under_stripe.tcl). Detailed placement
# may now leave it there: the via stack shorts its phase bars to VDD.
set block [ord::get_db_block]
set rows [dict create]
foreach row [$block getRows] {
  if { [[$row getSite] getName] ne $::env(NRERL_SITE) } { continue }
  dict set rows [lindex [$row getOrigin] 1] [list [$row getSite] [$row getOrient]]
  odb::dbRow_destroy $row
}
set core [$block getCoreArea]
dict for {y spec} $rows {
  lassign $spec site orient
  set n [expr { ([$core xMax] - [$core xMin]) / [$site getWidth] }]
  odb::dbRow_create $block NRERL_UNCUT_$y $site [$core xMin] $y $orient HORIZONTAL $n [$site getWidth]
}
puts "uncut_rows: [dict size $rows] rows of $::env(NRERL_SITE) made whole"
source [file join [file dirname [info script]] under_stripe.tcl]
