# DELIBERATE TEST BUG (tests/test_block.py, the stripe runs): a stage of ours moved onto a VDD stripe before detailed placement.
# PRE_DETAIL_PLACE hook of the stripe test: move one of our stages
# (NRERL_STRIPE_INST, template block.stripe_inst) onto the first VDD stripe
# that crosses its row, where the power grid's via stack lands on the middle
# rail, as a placer might leave it. Detailed placement comes next: with our
# rows cut (views/flow/cut_rows.tcl) it must take the cell out again.
set block [ord::get_db_block]
set inst [$block findInst $::env(NRERL_STRIPE_INST)]
if { $inst eq "NULL" } { error "under_stripe.tcl: no instance $::env(NRERL_STRIPE_INST)" }
set box [$inst getBBox]
set core [$block getCoreArea]
set stripe ""
foreach swire [[$block findNet VDD] getSWires] {
  foreach sbox [$swire getWires] {
    if { [$sbox isVia] || [$sbox yMax] - [$sbox yMin] <= [$sbox xMax] - [$sbox xMin] } { continue }
    if { [$sbox yMin] > [$box yMin] || [$sbox yMax] < [$box yMax] } { continue }
    if { [$sbox xMin] < [$core xMin] || [$sbox xMax] > [$core xMax] } { continue }
    if { $stripe eq "" || [$sbox xMin] < [lindex $stripe 0] } { set stripe [list [$sbox xMin] [$sbox xMax]] }
  }
}
if { $stripe eq "" } { error "under_stripe.tcl: no VDD stripe crosses [$inst getName]'s row" }
# centred on the stripe, on the site grid of the core
set site [[[lindex [$block getRows] 0] getSite] getWidth]
set x [expr { ([lindex $stripe 0] + [lindex $stripe 1] - [[$inst getMaster] getWidth]) / 2 }]
set x [expr { [$core xMin] + (($x - [$core xMin]) / $site) * $site }]
$inst setLocation $x [$box yMin]
puts "under_stripe: [$inst getName] moved to x=[ord::dbu_to_microns $x] under the VDD stripe\
 at [ord::dbu_to_microns [lindex $stripe 0]]"
