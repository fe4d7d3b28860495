# Check step (openroad, on a placed odb): every nRERL instance
# - sits on a row of its own site (NRERL_SITE), on that row's site grid;
# - has its bottom on a kit row of orientation R0 (VSS at the bottom: an
#   even kit row), inside the core, overlapping no other instance;
# - keeps every power-grid shape (POWER/GROUND special wiring) on a layer of
#   its pins and obstructions at that layer's spacing from them.
# Also dpl's own check_placement ("NRERL_CHECK_PLACEMENT clean"). Prints,
# per instance, where it is and how far the nearest power-grid shape of VDD
# on such a layer is from its metal and from its edge ("NRERL_STRIPE <inst>
# metal=<um> edge=<um>"), then "NRERL_PLACE_CHECK insts=N violations=M"
# and exits non-zero on a violation.
# Usage: ODB=<file.odb> NRERL_CELLS=.. NRERL_SITE=.. openroad -no_init -exit check_place.tcl
read_db $::env(ODB)
set block [ord::get_db_block]
set core [$block getCoreArea]
set cells $::env(NRERL_CELLS)
set bad 0
proc violation { text } {
  upvar bad bad
  puts "VIOLATION $text"
  incr bad
}

set ours {}
set all {}
foreach inst [$block getInsts] {
  if { ![[$inst getMaster] isCore] } { continue }
  lappend all $inst
  if { [lsearch -exact $cells [[$inst getMaster] getName]] >= 0 } { lappend ours $inst }
}

# rows: ours by site, kit rows by their bottom y
set our_rows {}
set kit_rows [dict create]
foreach row [$block getRows] {
  if { [[$row getSite] getName] eq $::env(NRERL_SITE) } {
    lappend our_rows $row
  } else {
    dict set kit_rows [lindex [$row getOrigin] 1] [$row getOrient]
  }
}

# power-grid shapes per layer: (layer x0 y0 x1 y1 net)
set grid {}
foreach net [$block getNets] {
  if { [$net getSigType] ni {POWER GROUND} } { continue }
  foreach swire [$net getSWires] {
    foreach sbox [$swire getWires] {
      if { [$sbox isVia] } {
        set via [$sbox getBlockVia]
        if { $via eq "NULL" } { set via [$sbox getTechVia] }
        lassign [$sbox getViaXY] vx vy
        foreach box [$via getBoxes] {
          lappend grid [list [$box getTechLayer] [expr { [$box xMin] + $vx }] [expr { [$box yMin] + $vy }] \
                          [expr { [$box xMax] + $vx }] [expr { [$box yMax] + $vy }] [$net getName]]
        }
      } else {
        lappend grid [list [$sbox getTechLayer] [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax] [$net getName]]
      }
    }
  }
}

# an instance's shapes above its rails, placed: (layer x0 y0 x1 y1); the
# rails' layer is the grid's own (followpins)
proc placed_shapes { inst } {
  set master [$inst getMaster]
  set boxes [$master getObstructions]
  set rails {}
  foreach mterm [$master getMTerms] {
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        if { [$mterm getSigType] in {POWER GROUND} } {
          lappend rails [$box getTechLayer]
        } else {
          lappend boxes $box
        }
      }
    }
  }
  set boxes [lmap box $boxes { expr { [$box getTechLayer] in $rails ? [continue] : $box } }]
  set bb [$inst getBBox]
  set w [$master getWidth]
  set h [$master getHeight]
  set out {}
  foreach box $boxes {
    if { [[$box getTechLayer] getType] ne "ROUTING" } { continue }
    lassign [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] x0 y0 x1 y1
    switch [$inst getOrient] {
      R0 { }
      MY { lassign [list [expr { $w - $x1 }] [expr { $w - $x0 }]] x0 x1 }
      MX { lassign [list [expr { $h - $y1 }] [expr { $h - $y0 }]] y0 y1 }
      R180 { lassign [list [expr { $w - $x1 }] [expr { $w - $x0 }] [expr { $h - $y1 }] [expr { $h - $y0 }]] x0 x1 y0 y1 }
      default { return -code error "[$inst getName] is [$inst getOrient]" }
    }
    lappend out [list [$box getTechLayer] [expr { [$bb xMin] + $x0 }] [expr { [$bb yMin] + $y0 }] \
                   [expr { [$bb xMin] + $x1 }] [expr { [$bb yMin] + $y1 }]]
  }
  return $out
}

proc gap { a b } {
  lassign $a - ax0 ay0 ax1 ay1
  lassign $b - bx0 by0 bx1 by1
  set dx [expr { max(0, max($ax0, $bx0) - min($ax1, $bx1)) }]
  set dy [expr { max(0, max($ay0, $by0) - min($ay1, $by1)) }]
  return [expr { sqrt($dx * $dx + $dy * $dy) }]
}

foreach inst $ours {
  set name [$inst getName]
  set box [$inst getBBox]
  set x [$box xMin]
  set y [$box yMin]
  set on_row 0
  foreach row $our_rows {
    lassign [$row getOrigin] rx ry
    set sw [[$row getSite] getWidth]
    set rx1 [expr { $rx + [$row getSiteCount] * $sw }]
    if { $ry == $y && $x >= $rx && [$box xMax] <= $rx1 && ($x - $rx) % $sw == 0 } { set on_row 1 }
  }
  if { !$on_row } { violation "$name: not on a row of $::env(NRERL_SITE) at ([ord::dbu_to_microns $x], [ord::dbu_to_microns $y])" }
  if { ![dict exists $kit_rows $y] } {
    violation "$name: bottom y=[ord::dbu_to_microns $y] is on no kit row"
  } elseif { [dict get $kit_rows $y] ne "R0" } {
    violation "$name: bottom on a [dict get $kit_rows $y] kit row (VDD at the bottom: an odd kit row)"
  }
  if { $x < [$core xMin] || [$box xMax] > [$core xMax] || $y < [$core yMin] || [$box yMax] > [$core yMax] } {
    violation "$name: outside the core"
  }
  foreach other $all {
    if { $other == $inst } { continue }
    set ob [$other getBBox]
    if { $x < [$ob xMax] && [$ob xMin] < [$box xMax] && $y < [$ob yMax] && [$ob yMin] < [$box yMax] } {
      violation "$name overlaps [$other getName]"
    }
  }
  # the power grid against the cell's own metal, layer by layer
  set shapes [placed_shapes $inst]
  set nearest ""
  foreach g $grid {
    set layer [lindex $g 0]
    set s [$layer getSpacing]
    foreach shape $shapes {
      if { [lindex $shape 0] != $layer } { continue }
      set d [gap $shape $g]
      if { $d < $s } {
        violation "$name: [lindex $g end]'s [$layer getName] shape [ord::dbu_to_microns [expr { round($d) }]] um from its metal"
      }
      if { [lindex $g end] eq "VDD" && [lindex $g 2] < [$box yMax] && [lindex $g 4] > $y
           && ($nearest eq "" || $d < [lindex $nearest 0]) } {
        set nearest [list $d [gap [list - [$box xMin] $y [$box xMax] [$box yMax]] $g]]
      }
    }
  }
  puts "$name [[$inst getMaster] getName] x=[ord::dbu_to_microns $x] y=[ord::dbu_to_microns $y]\
 orient=[$inst getOrient] status=[$inst getPlacementStatus]"
  if { $nearest ne "" } {
    lassign $nearest metal edge
    puts "NRERL_STRIPE $name metal=[ord::dbu_to_microns [expr { round($metal) }]]\
 edge=[ord::dbu_to_microns [expr { round($edge) }]]"
  }
}

# what the block holds (core instances per master) and how many kit cells
# (fillers too) touch one of ours: the rows are shared
set per_master [dict create]
set touching 0
foreach b $all {
  set m [[$b getMaster] getName]
  dict incr per_master $m
  if { [lsearch -exact $cells $m] >= 0 } { continue }
  set bb [$b getBBox]
  foreach a $ours {
    set ba [$a getBBox]
    if { [$ba xMin] <= [$bb xMax] && [$bb xMin] <= [$ba xMax] && [$ba yMin] <= [$bb yMax] && [$bb yMin] <= [$ba yMax] } {
      incr touching
      break
    }
  }
}
foreach m [lsort [dict keys $per_master]] { puts "NRERL_MASTER $m [dict get $per_master $m]" }
puts "NRERL_KIT_NEIGHBOURS $touching"
# dpl's check stops with an error on a violation
set dpl [catch { check_placement -verbose } msg]
puts "NRERL_CHECK_PLACEMENT [expr { $dpl ? "failed: $msg" : "clean" }]"
if { $dpl } { incr bad }
puts "NRERL_PLACE_CHECK insts=[llength $ours] violations=$bad"
if { [llength $ours] == 0 || $bad } { exit 1 }
