# Sign-off step (openroad): the routed block as CDL, fill cells included, with
# the CDL masters (the flow's CDL_FILE: the kit's and ours) appended for a
# self-contained LVS netlist; write_cdl takes the pin order from them.
# Usage: ODB=.. CDL_OUT=.. CDL_FILES="<kit cdl> <our cdl> .." openroad -no_init -exit write_cdl.tcl
read_db $::env(ODB)
set masters $::env(CDL_FILES)
set top $::env(CDL_OUT).top
write_cdl -include_fillers -masters $masters $top
set out [open $::env(CDL_OUT) w]
foreach file [concat [list $top] $masters] {
  set in [open $file r]
  puts $out [read $in]
  close $in
}
close $out
file delete $top
