# DELIBERATE TEST BUG (tests/test_block.py): a stage of ours moved onto an odd kit row of the flow's placed odb, written to a copy (ODD_ODB).
# The odd-row test (openroad, on the flow's placed odb, ORFS 3_place): put one
# of our stages (NRERL_ODD_INST) with its bottom on the odd kit row above its
# own, where VDD is at the bottom, as a placer that knew only the kit's rows
# might. Prints whether dpl's check_placement takes it there, writes that odb
# to ODD_ODB (for block/check_place.tcl), then lets detailed placement place
# it again and says where it went:
#   NRERL_ODD_MOVED <inst> y=<um> kit_row=<orient>
#   NRERL_ODD_CHECK clean|failed
#   NRERL_ODD_AFTER <inst> y=<um> kit_row=<orient> site=<site>
# Usage: ODB=.. ODD_ODB=.. NRERL_ODD_INST=.. openroad -no_init -exit odd_row.tcl
read_db $::env(ODB)
set block [ord::get_db_block]
set inst [$block findInst $::env(NRERL_ODD_INST)]
if { $inst eq "NULL" } { error "odd_row.tcl: no instance $::env(NRERL_ODD_INST)" }

proc kit_row_at { block y } {
  foreach row [$block getRows] {
    if { [[$row getSite] getName] eq "CoreSite" && [lindex [$row getOrigin] 1] == $y } { return $row }
  }
  return ""
}
proc row_of { block inst } {
  set y [[$inst getBBox] yMin]
  set row [kit_row_at $block $y]
  return "y=[ord::dbu_to_microns $y] kit_row=[expr { $row eq "" ? "none" : [$row getOrient] }]"
}

set box [$inst getBBox]
set kit_h [[[kit_row_at $block [$box yMin]] getSite] getHeight]
$inst setPlacementStatus PLACED
$inst setLocation [$box xMin] [expr { [$box yMin] + $kit_h }]
puts "NRERL_ODD_MOVED [$inst getName] [row_of $block $inst]"
puts "NRERL_ODD_CHECK [expr { [catch { check_placement -verbose }] ? "failed" : "clean" }]"
write_db $::env(ODD_ODB)
detailed_placement
set site ""
foreach row [$block getRows] {
  lassign [$row getOrigin] rx ry
  if { $ry == [[$inst getBBox] yMin] && [[$row getSite] getName] ne "CoreSite" } { set site [[$row getSite] getName] }
}
puts "NRERL_ODD_AFTER [$inst getName] [row_of $block $inst] site=$site"
