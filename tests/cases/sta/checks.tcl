# Every max_slew, max_capacitance and min_period check of a netlist, met or
# not (the whole list: -violators leaves max_capacitance out in OpenSTA 3.1.0).
# Env: NRERL_LIBS, NRERL_NETLIST, NRERL_TOP, the phases (phases.tcl); optional
#      NRERL_INPUT_TRANSITIONS / NRERL_LOADS: "port value ..." (ns / pF);
#      NRERL_PROPAGATED=1: propagated clocks, the phase ports' transition = the clocks'
foreach lib $::env(NRERL_LIBS) { read_liberty $lib }
read_verilog $::env(NRERL_NETLIST)
link_design $::env(NRERL_TOP)
source [file join [file dirname [info script]] phases.tcl]
if { [info exists ::env(NRERL_INPUT_TRANSITIONS)] } {
  foreach { port value } $::env(NRERL_INPUT_TRANSITIONS) { set_input_transition $value [get_ports $port] }
}
if { [info exists ::env(NRERL_LOADS)] } {
  foreach { port value } $::env(NRERL_LOADS) { set_load $value [get_ports $port] }
}
if { [info exists ::env(NRERL_PROPAGATED)] } {
  set_propagated_clock [all_clocks]
  set_input_transition $::env(NRERL_PHASE_SLEW_NS) [get_ports p*]
}
report_check_types -max_slew -max_capacitance -min_period -max_count 100000 -digits 9
