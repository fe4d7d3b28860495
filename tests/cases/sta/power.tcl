# report_power of a chain with the switching activity of its simulation.
# Env: NRERL_LIBS, NRERL_NETLIST, NRERL_TOP, the phases (phases.tcl),
#      NRERL_VCD, NRERL_VCD_SCOPE, NRERL_INSTANCES
foreach lib $::env(NRERL_LIBS) { read_liberty $lib }
read_verilog $::env(NRERL_NETLIST)
link_design $::env(NRERL_TOP)
source [file join [file dirname [info script]] phases.tcl]
read_vcd -scope $::env(NRERL_VCD_SCOPE) $::env(NRERL_VCD)
report_activity_annotation
puts "NRERL_POWER_BEGIN"
report_power -instances [get_cells $::env(NRERL_INSTANCES)] -format json -digits 9
puts "NRERL_POWER_END"
