# Check step (openroad, on the final odb): every net on a pin of one of our
# cells (phases, dual-rail chain) reaches only our pins and block ports (no
# buffer, inverter or clock-tree cell was put on it) and is still dont_touch;
# each phase net (NRERL_PHASE_NETS) is a special net with its lines drawn
# (views/flow/phase_lines.tcl), whose wires, vias and the stages' phase bars
# it lists. Prints "NRERL_NET_CHECK nets=N phases=P violations=M"; exits
# non-zero on a violation.
# Usage: ODB=<file.odb> NRERL_CELLS=.. NRERL_PHASE_NETS=.. openroad -no_init -exit check_nets.tcl
read_db $::env(ODB)
set block [ord::get_db_block]
set cells $::env(NRERL_CELLS)
set nets {}
foreach inst [$block getInsts] {
  if { [lsearch -exact $cells [[$inst getMaster] getName]] < 0 } { continue }
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net eq "NULL" || [$net getSigType] in {POWER GROUND} } { continue }
    if { [lsearch -exact $nets $net] < 0 } { lappend nets $net }
  }
}
set bad 0
foreach net $nets {
  foreach iterm [$net getITerms] {
    set master [[$iterm getInst] getMaster]
    if { [lsearch -exact $cells [$master getName]] < 0 } {
      puts "VIOLATION [$net getName] reaches [[$iterm getInst] getName] ([$master getName])"
      incr bad
    }
  }
  if { ![$net isDoNotTouch] } {
    puts "VIOLATION [$net getName] lost dont_touch"
    incr bad
  }
}
set phases 0
foreach name $::env(NRERL_PHASE_NETS) {
  set net [$block findNet $name]
  if { $net eq "NULL" } { puts "VIOLATION no phase net $name"; incr bad; continue }
  set boxes 0
  foreach swire [$net getSWires] { incr boxes [llength [$swire getWires]] }
  if { ![$net isSpecial] || $boxes == 0 } {
    puts "VIOLATION phase net $name: special [$net isSpecial], $boxes special shapes"
    incr bad
  } else {
    incr phases
  }
}
# what the phase lines are, for the test to hold against the template:
#   NRERL_LINE <net> <layer> y=<um> x=<um>..<um>     a wire of a phase net
#   NRERL_DROP <net> <via> x=<um> y=<um>            a via of a phase net
#   NRERL_BAR <inst>/<pin> <net> x=<um> y=<um>..<um> row=<um>   a stage's phase bar
foreach name $::env(NRERL_PHASE_NETS) {
  set net [$block findNet $name]
  if { $net eq "NULL" } { continue }
  foreach swire [$net getSWires] {
    foreach sbox [$swire getWires] {
      if { [$sbox isVia] } {
        set via [$sbox getTechVia]
        if { $via eq "NULL" } { set via [$sbox getBlockVia] }
        lassign [$sbox getViaXY] x y
        puts "NRERL_DROP $name [$via getName] x=[ord::dbu_to_microns $x] y=[ord::dbu_to_microns $y]"
      } else {
        puts "NRERL_LINE $name [[$sbox getTechLayer] getName] y=[ord::dbu_to_microns [expr { ([$sbox yMin] + [$sbox yMax]) / 2 }]]\
 x=[ord::dbu_to_microns [$sbox xMin]]..[ord::dbu_to_microns [$sbox xMax]]\
 y0=[ord::dbu_to_microns [$sbox yMin]] y1=[ord::dbu_to_microns [$sbox yMax]]"
      }
    }
  }
}
foreach inst [$block getInsts] {
  if { [lsearch -exact $cells [[$inst getMaster] getName]] < 0 } { continue }
  foreach iterm [$inst getITerms] {
    if { [[$iterm getMTerm] getSigType] ne "CLOCK" || [$iterm getNet] eq "NULL" } { continue }
    set bbox [$iterm getBBox]
    puts "NRERL_BAR [$inst getName]/[[$iterm getMTerm] getName] [[$iterm getNet] getName]\
 x=[ord::dbu_to_microns [expr { ([$bbox xMin] + [$bbox xMax]) / 2 }]]\
 y=[ord::dbu_to_microns [$bbox yMin]]..[ord::dbu_to_microns [$bbox yMax]]\
 row=[ord::dbu_to_microns [[$inst getBBox] yMin]]"
  }
}
puts "NRERL_NET_CHECK nets=[llength $nets] phases=$phases violations=$bad"
if { [llength $nets] == 0 || $bad } { exit 1 }
