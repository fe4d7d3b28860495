# Sign-off constraints of the test block, read after the flow's SDC (the
# counter) and views/nrerl_signoff.sdc (the phases as clocks): the chain's
# ports as an ideal nRERL neighbour sees them. a/ab come from a driver whose
# PHI_FL is stage 0's PHI_FI (phase 0), at that phase's 50 % rise; y/yb go to
# a stage whose PHI_FL is one phase after the last stage's.
set nrerl_n $::env(NRERL_PHASES)
set_input_delay 0 -clock nrerl_phi0 [get_ports {a ab}]
set_output_delay 0 -clock nrerl_phi[expr { ($::env(NRERL_STAGES) + 1) % $nrerl_n }] [get_ports {y yb}]
