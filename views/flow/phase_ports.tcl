# POST_FLOORPLAN hook (views/nrerl.mk): each phase port on the spine layer at
# the bottom die edge, under its spine (nrerl::spine_x), so the pin placer
# leaves it there and the phase-line hook joins it to its lines.
source [file join [file dirname [info script]] nrerl.tcl]
set layer [nrerl::env NRERL_SPINE_LAYER]
lassign [nrerl::env NRERL_PHASE_PIN_UM] w_um h_um
set die [[ord::get_db_block] getDieArea]
set k 0
foreach net [nrerl::phase_nets] {
  set bterms [$net getBTerms]
  if { [llength $bterms] != 1 } {
    nrerl::fail 20 "phase_ports.tcl: phase net [$net getName] has [llength $bterms] ports, not 1"
  }
  set x [ord::dbu_to_microns [nrerl::spine_x $k]]
  set y [ord::dbu_to_microns [$die yMin]]
  place_pin -pin_name [[lindex $bterms 0] getName] -layer $layer -location [list $x $y] \
    -pin_size [list $w_um $h_um] -force_to_die_boundary
  incr k
}
nrerl::note 21 "phase ports: $k on $layer at the bottom edge"
