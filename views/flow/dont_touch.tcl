# POST_SYNTH hook (views/nrerl.mk): every net on a pin of one of our cells
# (phases and dual-rail data) is dont_touch, so port buffering, repair and
# clock-tree synthesis never put a kit cell on it; the flag lives in the odb
# for every later stage. The instances are not marked: global_connect skips
# dont_touch instances (their VDD/VSS would float); they are dont_use in
# their Liberty and have no footprint twin, so nothing resizes them.
source [file join [file dirname [info script]] nrerl.tcl]
set nets {}
foreach inst [nrerl::insts] {
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net ne "NULL" && [$net getSigType] ni {POWER GROUND} } { lappend nets [$net getName] }
  }
}
set nets [lsort -unique $nets]
foreach name $nets { set_dont_touch [get_nets $name] }
nrerl::note 10 "dont_touch: [llength $nets] nets on [llength [nrerl::insts]] nRERL instances"
