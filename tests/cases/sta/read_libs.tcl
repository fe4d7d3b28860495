# Read every Liberty of NRERL_LIBS in turn, then list the cells of library
# NRERL_LIB_NAME. A Liberty read as it means prints nothing else.
foreach lib $::env(NRERL_LIBS) { read_liberty $lib }
foreach cell [get_lib_cells "$::env(NRERL_LIB_NAME)/*"] {
  puts "NRERL_CELL [get_property $cell name]"
}
