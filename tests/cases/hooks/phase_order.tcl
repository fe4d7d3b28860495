# DELIBERATE TEST BUG (tests/test_hooks.py): with ORDER_PIN set, a pin of ours moved onto another phase net in a copy of the flow's odb.
# Phase-order gate of views/flow/phase_lines.tcl (NRL-0045), one case a run.
# On the flow's odb before global route (ORFS 4_cts): with ORDER_PIN and
# ORDER_TO set, the first of our instances has its ORDER_PIN reconnected
# to the net of its own ORDER_TO pin (both nets are dont_touch: the flag is
# lifted for the change and set again); with them empty the odb stays as it
# is. Then the hook runs.
# Env: ODB (a copy of the odb), NRERL_HOOK (phase_lines.tcl), ORDER_PIN,
# ORDER_TO, and the NRERL_* variables views/nrerl.mk exports.
# Prints: NRERL_ORDER <inst>/<pin> <old net> -> <new net> (for a change),
# then the hook's own lines.
read_db $::env(ODB)
set block [ord::get_db_block]
if { $::env(ORDER_PIN) ne "" } {
  set ours [lmap i [$block getInsts] { expr { [[$i getMaster] getName] in $::env(NRERL_CELLS) ? $i : [continue] } }]
  if { $ours eq "" } { error "phase_order.tcl: no nRERL instance" }
  set inst [lindex $ours 0]
  set iterm [$inst findITerm $::env(ORDER_PIN)]
  set old [$iterm getNet]
  set new [[$inst findITerm $::env(ORDER_TO)] getNet]
  $old setDoNotTouch 0
  $new setDoNotTouch 0
  $iterm disconnect
  $iterm connect $new
  $old setDoNotTouch 1
  $new setDoNotTouch 1
  puts "NRERL_ORDER [$inst getName]/$::env(ORDER_PIN) [$old getName] -> [$new getName]"
}
source $::env(NRERL_HOOK)
