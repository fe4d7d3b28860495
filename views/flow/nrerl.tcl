# Shared by the nRERL flow hooks (views/flow/*.tcl): the numbers come from
# views/nrerl_config.mk through the environment, set by views/nrerl.mk.
namespace eval nrerl {
  # one line in OpenROAD's style under our own tag (utl knows only its own
  # tools' tags); fail stops the flow step
  proc fail { id msg } {
    set tag NRL-[format %04d $id]
    utl::report "\[ERROR $tag\] $msg"
    ::error $tag
  }

  proc note { id msg } {
    utl::report "\[INFO NRL-[format %04d $id]\] $msg"
  }

  proc env { name } {
    if { ![info exists ::env($name)] || $::env($name) eq "" } {
      nrerl::fail 1 "nRERL hook: $name is not set (include views/nrerl.mk)"
    }
    return $::env($name)
  }

  proc dbu { um } {
    return [expr { round($um * [[ord::get_db_block] getDbUnitsPerMicron]) }]
  }

  # every instance of one of our cells
  proc insts { } {
    set cells [env NRERL_CELLS]
    set out {}
    foreach inst [[ord::get_db_block] getInsts] {
      if { [lsearch -exact $cells [[$inst getMaster] getName]] >= 0 } { lappend out $inst }
    }
    return $out
  }

  # the phase nets in phase order, each a net with a port
  proc phase_nets { } {
    set block [ord::get_db_block]
    set out {}
    foreach name [env NRERL_PHASE_NETS] {
      set net [$block findNet $name]
      if { $net eq "NULL" } {
        nrerl::fail 2 "nRERL hook: NRERL_PHASE_NETS names $name, which is no net of [$block getName]"
      }
      lappend out $net
    }
    return $out
  }

  # x (dbu) of phase k's spine: the k-th track of the spine layer right of
  # the core, counted from the first one NRERL_SPINE_GAP_UM or more from its edge
  proc spine_x { k } {
    set block [ord::get_db_block]
    set layer [layer [env NRERL_SPINE_LAYER]]
    set grid [$block findTrackGrid $layer]
    if { $grid eq "NULL" } { nrerl::fail 5 "nRERL hook: no tracks on [$layer getName]" }
    set edge [expr { [[$block getCoreArea] xMax] + [dbu [env NRERL_SPINE_GAP_UM]] }]
    set xs [lsort -integer [lmap x [$grid getGridX] { expr { $x >= $edge ? $x : [continue] } }]]
    if { $k >= [llength $xs] } { nrerl::fail 6 "nRERL hook: no room for spine $k right of the core" }
    return [lindex $xs $k]
  }

  # every special shape of the block (the power grid's wires and each layer
  # of its vias): (layer x0 y0 x1 y1 net), dbu
  proc special_shapes { } {
    set out {}
    foreach net [[ord::get_db_block] getNets] {
      foreach swire [$net getSWires] {
        foreach sbox [$swire getWires] {
          if { ![$sbox isVia] } {
            lappend out [list [[$sbox getTechLayer] getName] [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax] \
                           [$net getName]]
            continue
          }
          set via [$sbox getBlockVia]
          if { $via eq "NULL" } { set via [$sbox getTechVia] }
          lassign [$sbox getViaXY] vx vy
          foreach box [$via getBoxes] {
            lappend out [list [[$box getTechLayer] getName] [expr { [$box xMin] + $vx }] [expr { [$box yMin] + $vy }] \
                           [expr { [$box xMax] + $vx }] [expr { [$box yMax] + $vy }] [$net getName]]
          }
        }
      }
    }
    return $out
  }

  proc layer { name } {
    set layer [[[ord::get_db] getTech] findLayer $name]
    if { $layer eq "NULL" } { nrerl::fail 3 "nRERL hook: the technology has no layer $name" }
    return $layer
  }

  # a box of the master where the instance puts it (dbu): x0 y0 x1 y1
  proc place_box { inst box } {
    set bb [$inst getBBox]
    set w [[$inst getMaster] getWidth]
    set h [[$inst getMaster] getHeight]
    lassign [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] x0 y0 x1 y1
    switch [$inst getOrient] {
      R0 { }
      MY { lassign [list [expr { $w - $x1 }] [expr { $w - $x0 }]] x0 x1 }
      MX { lassign [list [expr { $h - $y1 }] [expr { $h - $y0 }]] y0 y1 }
      R180 {
        lassign [list [expr { $w - $x1 }] [expr { $w - $x0 }] [expr { $h - $y1 }] [expr { $h - $y0 }]] x0 x1 y0 y1
      }
      default { nrerl::fail 4 "nRERL hook: [$inst getName] is [$inst getOrient]; rows allow R0, MY, MX, R180" }
    }
    return [list [expr { [$bb xMin] + $x0 }] [expr { [$bb yMin] + $y0 }] [expr { [$bb xMin] + $x1 }] [expr { [$bb yMin] + $y1 }]]
  }
}
