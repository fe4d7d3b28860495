# PRE_GLOBAL_ROUTE hook (views/nrerl.mk): the phase lines, drawn as special
# wiring so the router keeps clear of them and leaves the phase nets alone.
# - per double row that holds our cells: six lines on NRERL_PHASE_LAYER at
#   the template's track heights (phase k on track k), over every stage of
#   the row to phase k's spine;
# - per phase pin of a stage: a NRERL_PHASE_DROP_VIA where its bar crosses
#   its phase's track (every bar crosses all six);
# - per phase: a spine on NRERL_SPINE_LAYER right of the core from its port
#   (views/flow/phase_ports.tcl) up to its last line, a NRERL_SPINE_VIA on each.
# Our instances are locked first: nothing may move them off their drops.
# A stage whose phase pins are not on consecutive phases (NRERL_PIN_OFFSETS),
# a bar that misses its track, or a new shape within spacing of a
# power-grid shape stops the flow with one line saying so.
source [file join [file dirname [info script]] nrerl.tcl]
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set count [nrerl::env NRERL_PHASE_COUNT]
set nets [nrerl::phase_nets]
set index [dict create]
set k 0
foreach net $nets { dict set index [$net getName] $k; incr k }

proc nrerl::via { name } {
  set via [[[ord::get_db] getTech] findVia $name]
  if { $via eq "NULL" } { nrerl::fail 40 "phase_lines.tcl: the technology has no via $name" }
  return $via
}
# half extent (x y) of a via's pad on a layer
proc nrerl::pad { via layer } {
  foreach box [$via getBoxes] {
    if { [[$box getTechLayer] getName] eq $layer } {
      return [list [expr { ([$box xMax] - [$box xMin]) / 2 }] [expr { ([$box yMax] - [$box yMin]) / 2 }]]
    }
  }
  nrerl::fail 41 "phase_lines.tcl: via [$via getName] has no $layer pad"
}

set line_layer [nrerl::env NRERL_PHASE_LAYER]
set spine_layer [nrerl::env NRERL_SPINE_LAYER]
set drop_via [nrerl::via [nrerl::env NRERL_PHASE_DROP_VIA]]
set spine_via [nrerl::via [nrerl::env NRERL_SPINE_VIA]]
set line_half [expr { [nrerl::dbu [nrerl::env NRERL_PHASE_LINE_UM]] / 2 }]
set spine_half [expr { [nrerl::dbu [nrerl::env NRERL_SPINE_UM]] / 2 }]
set tracks {}
foreach y [nrerl::env NRERL_PHASE_TRACKS_UM] { lappend tracks [nrerl::dbu $y] }
if { [llength $tracks] != $count } {
  nrerl::fail 42 "phase_lines.tcl: [llength $tracks] tracks for $count phases"
}
set offsets [nrerl::env NRERL_PIN_OFFSETS]

# drops: row bottom -> list of (k x y); the bar layer is the drop via's bottom
set drops [dict create]
set stages 0
foreach inst [nrerl::insts] {
  $inst setPlacementStatus LOCKED
  set row_y [[$inst getBBox] yMin]
  set phase {}
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if { [$mterm getSigType] ne "CLOCK" } { continue }
    set net [$iterm getNet]
    set pin [$mterm getName]
    if { $net eq "NULL" || ![dict exists $index [$net getName]] } {
      nrerl::fail 43 "phase_lines.tcl: [$inst getName]/$pin is on no net of NRERL_PHASE_NETS"
    }
    set k [dict get $index [$net getName]]
    dict set phase $pin $k
    set y [expr { $row_y + [lindex $tracks $k] }]
    set bar {}
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] { set bar [nrerl::place_box $inst $box] }
    }
    lassign $bar x0 y0 x1 y1
    lassign [nrerl::pad $drop_via [[$drop_via getBottomLayer] getName]] px py
    if { $y - $py < $y0 || $y + $py > $y1 } {
      nrerl::fail 44 "phase_lines.tcl: [$inst getName]/$pin bar misses track $k\
 at y=[ord::dbu_to_microns $y]"
    }
    dict lappend drops $row_y [list $k [expr { ($x0 + $x1) / 2 }] $y]
  }
  # the pins' phases must follow the stage's own: PHI_FL one after PHI_FI, ...
  set first [lindex $offsets 0]
  set base [expr { [dict get $phase $first] - [dict get $offsets $first] }]
  dict for {pin off} $offsets {
    if { [dict get $phase $pin] != ($base + $off + $count) % $count } {
      nrerl::fail 45 "phase_lines.tcl: [$inst getName]/$pin on phase [dict get $phase $pin],\
 [$inst getName]/$first on phase [dict get $phase $first]: not [expr { $off - [dict get $offsets $first] }] apart"
    }
  }
  incr stages
}
if { $stages == 0 } { nrerl::fail 46 "phase_lines.tcl: no nRERL instance" }

# the shapes: per net, (layer box) wires and (via x y) vias
set die [$block getDieArea]
set wires [dict create]
set vias [dict create]
lassign [nrerl::pad $drop_via $line_layer] dpx dpy
lassign [nrerl::pad $spine_via $line_layer] spx spy
lassign [nrerl::pad $spine_via $spine_layer] sx sy
for { set k 0 } { $k < $count } { incr k } {
  set xs [nrerl::spine_x $k]
  # the spine starts on its port (views/flow/phase_ports.tcl put it there)
  set net [lindex $nets $k]
  set on_port 0
  foreach bterm [$net getBTerms] {
    foreach bpin [$bterm getBPins] {
      foreach box [$bpin getBoxes] {
        if { [[$box getTechLayer] getName] eq $spine_layer && [$box xMin] <= $xs && $xs <= [$box xMax]
             && [$box yMin] == [$die yMin] } { set on_port 1 }
      }
    }
  }
  if { !$on_port } {
    nrerl::fail 49 "phase_lines.tcl: [$net getName] has no $spine_layer port at the bottom edge under its spine"
  }
  set top 0
  dict for {row_y list} $drops {
    set y [expr { $row_y + [lindex $tracks $k] }]
    # the line runs over every stage of the row and the spine
    set left [expr { $xs - $spx }]
    set right [expr { $xs + $spx }]
    foreach d $list {
      lassign $d dk x
      set left [expr { min($left, $x - $dpx) }]
      set right [expr { max($right, $x + $dpx) }]
      if { $dk == $k } { dict lappend vias $k [list $drop_via $x $y] }
    }
    dict lappend wires $k [list $line_layer $left [expr { $y - $line_half }] $right [expr { $y + $line_half }]]
    dict lappend vias $k [list $spine_via $xs $y]
    set top [expr { max($top, $y + $sy) }]
  }
  dict lappend wires $k [list $spine_layer [expr { $xs - $spine_half }] [$die yMin] \
                           [expr { $xs + $spine_half }] $top]
}

# every new wire and via pad against the special shapes already there
# (the power grid): no overlap, and each layer's spacing kept
set old [nrerl::special_shapes]
proc nrerl::too_close { a b } {
  lassign $a la ax0 ay0 ax1 ay1
  lassign $b lb bx0 by0 bx1 by1
  if { $la ne $lb } { return 0 }
  set s [[nrerl::layer $la] getSpacing]
  set dx [expr { max(0, max($ax0, $bx0) - min($ax1, $bx1)) }]
  set dy [expr { max(0, max($ay0, $by0) - min($ay1, $by1)) }]
  return [expr { $dx * $dx + $dy * $dy < $s * $s }]
}
dict for {k list} $vias {
  foreach v $list {
    lassign $v via x y
    foreach box [$via getBoxes] {
      if { [[$box getTechLayer] getType] ne "ROUTING" } { continue }
      dict lappend wires $k [list [[$box getTechLayer] getName] [expr { [$box xMin] + $x }] \
        [expr { [$box yMin] + $y }] [expr { [$box xMax] + $x }] [expr { [$box yMax] + $y }] pad]
    }
  }
}
dict for {k list} $wires {
  foreach w $list {
    foreach o $old {
      if { [nrerl::too_close $w $o] } {
        lassign $w layer x0 y0
        nrerl::fail 47 "phase_lines.tcl: the $layer shape of phase $k at\
 ([ord::dbu_to_microns $x0], [ord::dbu_to_microns $y0]) is within spacing of [lindex $o end]'s"
      }
    }
  }
}

# draw: the phase nets become special nets
for { set k 0 } { $k < $count } { incr k } {
  set net [lindex $nets $k]
  $net setSpecial
  set swire [odb::dbSWire_create $net ROUTED]
  foreach w [dict get $wires $k] {
    lassign $w layer x0 y0 x1 y1 what
    if { $what eq "pad" } { continue }
    odb::dbSBox_create $swire [nrerl::layer $layer] $x0 $y0 $x1 $y1 STRIPE
  }
  foreach v [dict get $vias $k] {
    lassign $v via x y
    odb::dbSBox_create $swire $via $x $y STRIPE
  }
}
nrerl::note 48 "phase lines: $count phases, [dict size $drops] double rows, $stages stages locked"
