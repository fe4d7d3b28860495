# Deliberate test bug: the power grid taken away before views/flow/cut_rows.tcl
# runs. On a copy of the flow's power-grid odb (ORFS 2_4_floorplan_pdn) every
# special wire is destroyed, then the hook runs as the flow sources it: with
# no power-grid shape to cut by it must stop, not keep every row.
# Env: ODB (a copy of the odb), NRERL_HOOK (cut_rows.tcl), the NRERL_*
# variables views/nrerl.mk exports.
read_db $::env(ODB)
foreach net [[ord::get_db_block] getNets] {
  foreach swire [$net getSWires] { odb::dbSWire_destroy $swire }
}
source $::env(NRERL_HOOK)
