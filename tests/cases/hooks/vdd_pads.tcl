# Sourced by the hook drivers: the pads of the VDD net's via stacks on one
# layer, placed (dbu): {x0 y0 x1 y1} each.
proc vdd_via_pads { block layer } {
  set out {}
  foreach swire [[$block findNet VDD] getSWires] {
    foreach sbox [$swire getWires] {
      if { ![$sbox isVia] } { continue }
      set via [$sbox getBlockVia]
      if { $via eq "NULL" } { set via [$sbox getTechVia] }
      lassign [$sbox getViaXY] vx vy
      foreach box [$via getBoxes] {
        if { [$box getTechLayer] != $layer } { continue }
        lappend out [list [expr { $vx + [$box xMin] }] [expr { $vy + [$box yMin] }] \
                       [expr { $vx + [$box xMax] }] [expr { $vy + [$box yMax] }]]
      }
    }
  }
  return $out
}
