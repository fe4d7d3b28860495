# POST_PDN hook (views/nrerl.mk): cut the rows of our site where a
# power-grid shape on a layer our cells use above their rails (Metal2 bars;
# the phase layer, where the lines drop a Via2 on the bars) comes within that
# layer's spacing of the band our cells occupy on it. A VDD stripe's via
# stack lands on the middle rail, which every phase bar crosses: a cell there
# would short its phases to VDD. The placers only put our cells on rows of
# our site, so they cannot place one there; kit rows stay whole.
source [file join [file dirname [info script]] nrerl.tcl]
set block [ord::get_db_block]
set site_name [nrerl::env NRERL_SITE]

# our rows (the floorplan's ADDITIONAL_SITES rows) and the cells' height
set rows {}
foreach row [$block getRows] {
  if { [[$row getSite] getName] eq $site_name } { lappend rows $row }
}
if { [llength $rows] == 0 } {
  nrerl::fail 30 "cut_rows.tcl: no row of site $site_name (ADDITIONAL_SITES)"
}
set site [[lindex $rows 0] getSite]
set site_w [$site getWidth]
set height [$site getHeight]

# band (y from the cell's bottom, either orientation) per layer our cells
# use, from their pins and obstructions; the rail layer is the grid's own
set rail_layers {}
set band [dict create]
# the band grown by y0 .. y1 in a row of either orientation (and its mirror)
proc nrerl::widen { band layer y0 y1 height } {
  foreach {a b} [list $y0 $y1 [expr { $height - $y1 }] [expr { $height - $y0 }]] {
    if { [dict exists $band $layer] } {
      lassign [dict get $band $layer] lo hi
      set a [expr { min($a, $lo) }]
      set b [expr { max($b, $hi) }]
    }
    dict set band $layer [list $a $b]
  }
  return $band
}
set min_sites 0
foreach name [nrerl::env NRERL_CELLS] {
  set master [[ord::get_db] findMaster $name]
  if { $master eq "NULL" } { nrerl::fail 31 "cut_rows.tcl: no LEF macro $name" }
  set sites [expr { [$master getWidth] / $site_w }]
  if { $min_sites == 0 || $sites < $min_sites } { set min_sites $sites }
  set boxes [$master getObstructions]
  foreach mterm [$master getMTerms] {
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        if { [$mterm getSigType] in {POWER GROUND} } {
          lappend rail_layers [[$box getTechLayer] getName]
        } else {
          lappend boxes $box
        }
      }
    }
  }
  foreach box $boxes {
    set layer [[$box getTechLayer] getName]
    if { [[$box getTechLayer] getType] ne "ROUTING" } { continue }
    set band [nrerl::widen $band $layer [$box yMin] [$box yMax] $height]
  }
}
foreach layer [lsort -unique $rail_layers] { dict unset band $layer }
# the drop vias on the phase layer: every track, half a line wide
set half [expr { [nrerl::dbu [nrerl::env NRERL_PHASE_LINE_UM]] / 2 }]
foreach y_um [nrerl::env NRERL_PHASE_TRACKS_UM] {
  set y [nrerl::dbu $y_um]
  set band [nrerl::widen $band [nrerl::env NRERL_PHASE_LAYER] [expr { $y - $half }] [expr { $y + $half }] $height]
}

# power-grid shapes on those layers: (layer x0 y0 x1 y1 net)
set shapes [lmap shape [nrerl::special_shapes] {
  expr { [dict exists $band [lindex $shape 0]] ? $shape : [continue] } }]
# none: the grid is not there yet (or on other layers), and nothing would be cut
if { [llength $shapes] == 0 } {
  nrerl::fail 33 "cut_rows.tcl: no power-grid shape on [lsort [dict keys $band]] (run it after the power grid)"
}

# per row: the sites within reach of a shape go; the rest stay as segments
set cut 0
set kept 0
foreach row $rows {
  lassign [$row getOrigin] rx ry
  set n [$row getSiteCount]
  set free [lrepeat $n 1]
  foreach shape $shapes {
    lassign $shape layer x0 y0 x1 y1
    set s [[nrerl::layer $layer] getSpacing]
    lassign [dict get $band $layer] lo hi
    if { $y1 <= $ry + $lo - $s || $y0 >= $ry + $hi + $s } { continue }
    set first [expr { max(0, int(floor(double($x0 - $s - $rx) / $site_w))) }]
    set last [expr { min($n - 1, int(ceil(double($x1 + $s - $rx) / $site_w)) - 1) }]
    for { set i $first } { $i <= $last } { incr i } { lset free $i 0 }
  }
  if { [lsearch -exact $free 0] < 0 } { continue }
  set name [$row getName]
  set orient [$row getOrient]
  odb::dbRow_destroy $row
  incr cut
  set i 0
  set part 0
  while { $i < $n } {
    if { ![lindex $free $i] } { incr i; continue }
    set j $i
    while { $j < $n && [lindex $free $j] } { incr j }
    if { $j - $i >= $min_sites } {
      odb::dbRow_create $block ${name}_$part $site [expr { $rx + $i * $site_w }] $ry $orient \
        HORIZONTAL [expr { $j - $i }] $site_w
      incr part
      incr kept [expr { $j - $i }]
    }
    set i $j
  }
}
nrerl::note 32 "cut_rows: $cut of [llength $rows] rows of $site_name cut by [llength $shapes] power-grid shapes\
 on [lsort [dict keys $band]]; $kept sites kept in the cut rows"
