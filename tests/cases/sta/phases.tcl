# The phases as clocks on the netlist's bus p: phase j on p[j], its edges at
# its 50 % points, its transition the library's index (20-80 %). Numbers come
# from the template through tests/test_sta.py.
# Env: NRERL_PHASE_PERIOD_NS, NRERL_PHASE_EDGES_NS (rise fall per phase), NRERL_PHASE_SLEW_NS
set edges $::env(NRERL_PHASE_EDGES_NS)
for { set j 0 } { $j < [llength $edges] / 2 } { incr j } {
  create_clock -name phi$j -period $::env(NRERL_PHASE_PERIOD_NS) \
    -waveform [lrange $edges [expr { 2 * $j }] [expr { 2 * $j + 1 }]] [get_ports "p\[$j\]"]
}
set_clock_transition $::env(NRERL_PHASE_SLEW_NS) [all_clocks]
