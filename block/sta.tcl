# Sign-off STA step (openroad), one claimed PVT point: that point's Liberty
# files as the flow reads them (the kit's and ours), the block's SPEF, the
# flow's SDC, the library's sign-off SDC (the phases as clocks) and the
# block's (its chain ports). Prints
#   NRERL_READ liberty|spef|sdc <file>        what was read
#   NRERL_LIBERTY <cell> yes|no               a Liberty cell of ours at this point
#   NRERL_PAIR <k> <cell k> <cell k+1> setup=<ns>|NONE hold=<ns>|NONE
#                                             worst slack from stage k into stage k+1
#   NRERL_UNCONSTRAINED <pin>                 an endpoint of ours left untimed
#   NRERL_NET_BEGIN <pin> .. NRERL_NET_END    report_net of each stage output
#   NRERL_MAX_CAP_BEGIN .. _END               STA's max_capacitance violators
#   NRERL_POWER_BEGIN <json> NRERL_POWER_END  report_power of our instances (VCD given; a VCD
#                                             that ends before VCD_END_NS or leaves a pin without
#                                             activity stops it)
#   NRERL_STA_SUMMARY corner=.. pairs=.. timed=.. violated=.. worst_setup=.. worst_hold=.. unconstrained=..
# then report_dcalc of one arc (block/sta_arc.py checks it against our table)
# and writes the constraints as STA holds them to SDC_OUT.
# Usage: ODB=.. SPEF=.. CORNER=.. LIBS=".." SDCS=".." STA_ARC="<inst> <from> <to>" SDC_OUT=..
#        NRERL_CELLS=.. NRERL_PHASE_NETS=.. [VCD=.. VCD_SCOPE=.. VCD_END_NS=..] openroad -no_init -exit sta.tcl
foreach lib $::env(LIBS) {
  read_liberty $lib
  puts "NRERL_READ liberty $lib"
}
read_db $::env(ODB)
read_spef $::env(SPEF)
puts "NRERL_READ spef $::env(SPEF)"
foreach sdc $::env(SDCS) {
  read_sdc $sdc
  puts "NRERL_READ sdc $sdc"
}
set block [ord::get_db_block]
set cells $::env(NRERL_CELLS)
foreach cell $cells {
  puts "NRERL_LIBERTY $cell [expr { [llength [get_lib_cells -quiet */$cell]] ? "yes" : "no" }]"
}

# the chain in stage order: u_nrerl0, u_nrerl1, ...
set stages {}
foreach inst [$block getInsts] {
  if { [lsearch -exact $cells [[$inst getMaster] getName]] >= 0 } { lappend stages [$inst getName] }
}
set stages [lsort -dictionary $stages]

proc worst { from to mm } {
  set paths [find_timing_paths -from [get_cells $from] -to [get_cells $to] -path_delay $mm \
               -group_path_count 100 -endpoint_path_count 10]
  if { [llength $paths] == 0 } { return NONE }
  set w ""
  foreach p $paths {
    set s [expr { [$p slack] * 1e9 }]
    if { $w eq "" || $s < $w } { set w $s }
  }
  return [format %.4f $w]
}
set timed 0
set violated 0
set worst_setup ""
set worst_hold ""
for { set k 0 } { $k + 1 < [llength $stages] } { incr k } {
  set a [lindex $stages $k]
  set b [lindex $stages [expr { $k + 1 }]]
  set setup [worst $a $b max]
  set hold [worst $a $b min]
  puts "NRERL_PAIR $k [[[$block findInst $a] getMaster] getName] [[[$block findInst $b] getMaster] getName]\
 setup=$setup hold=$hold"
  foreach s [list $setup $hold] kind {setup hold} {
    if { $s eq "NONE" } { continue }
    incr timed
    if { $s < 0 } { incr violated }
    set var worst_$kind
    if { [set $var] eq "" || $s < [set $var] } { set $var $s }
  }
}
# data inputs of ours (with a Liberty cell here) that no constrained path reaches
set unconstrained 0
foreach name $stages {
  if { [llength [get_lib_cells -quiet */[[[$block findInst $name] getMaster] getName]]] == 0 } { continue }
  foreach pin [get_pins $name/*] {
    if { [get_property $pin direction] ne "input" || [get_property $pin is_clock] } { continue }
    if { [llength [find_timing_paths -to $pin -path_delay max]] == 0 } {
      puts "NRERL_UNCONSTRAINED [get_full_name $pin]"
      incr unconstrained
    }
  }
}
# the routed load of each stage output (GAPS.md: a routed net over max_capacitance)
foreach name $stages {
  foreach pin [get_pins $name/*] {
    if { [get_property $pin direction] ne "output" } { continue }
    puts "NRERL_NET_BEGIN [get_full_name $pin]"
    report_net -digits 6 [get_full_name [get_nets -of_objects $pin]]
    puts "NRERL_NET_END"
  }
}
puts "NRERL_MAX_CAP_BEGIN"
report_check_types -max_capacitance -violators -digits 6
puts "NRERL_MAX_CAP_END"
# the last time stamp of a VCD, ns: a VCD cut short still annotates every
# pin its header declares, with less activity
proc vcd_end_ns { path } {
  set f [open $path]
  set text [read $f]
  close $f
  set scale [dict create fs 1e-6 ps 1e-3 ns 1 us 1e3]
  if { ![regexp {\$timescale\s+(\d+)\s*(fs|ps|ns|us)\s+\$end} $text -> n unit] } {
    error "sta.tcl: $path has no \$timescale"
  }
  set stamps [regexp -all -inline -line {^#(\d+)$} $text]
  if { $stamps eq "" } { error "sta.tcl: $path has no time stamp" }
  return [expr { [lindex $stamps end] * $n * [dict get $scale $unit] }]
}
if { [info exists ::env(VCD)] && $::env(VCD) ne "" } {
  set end [vcd_end_ns $::env(VCD)]
  if { abs($end - $::env(VCD_END_NS)) > 1e-6 * $::env(VCD_END_NS) } {
    error "sta.tcl: $::env(VCD) ends at $end ns, not at $::env(VCD_END_NS) ns"
  }
  read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)
  # every pin's activity from the VCD: none left to STA's default activity
  sta::redirect_string_begin
  report_activity_annotation
  set annotation [sta::redirect_string_end]
  puts -nonewline $annotation
  if { ![regexp -line {^unannotated\s+(\d+)$} $annotation -> left] } {
    error "sta.tcl: report_activity_annotation printed no unannotated count ($::env(VCD))"
  }
  if { $left != 0 } { error "sta.tcl: $left pins without activity from $::env(VCD)" }
  set ours [lmap name $stages {
    expr { [llength [get_lib_cells -quiet */[[[$block findInst $name] getMaster] getName]]] ? $name : [continue] } }]
  puts "NRERL_POWER_BEGIN"
  report_power -instances [get_cells $ours] -format json -digits 9
  puts "NRERL_POWER_END"
}
puts "NRERL_STA_SUMMARY corner=$::env(CORNER) pairs=[expr { [llength $stages] - 1 }] timed=$timed\
 violated=$violated worst_setup=$worst_setup worst_hold=$worst_hold unconstrained=$unconstrained"

lassign $::env(STA_ARC) inst from_pin to_pin
puts "NRERL_STA_ARC_BEGIN $inst/$from_pin $inst/$to_pin"
report_dcalc -from $inst/$from_pin -to $inst/$to_pin -digits 9
puts "NRERL_STA_ARC_END"
write_sdc -no_timestamp $::env(SDC_OUT)
