define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

# the sdc takes its port references from the built tree, and a load it sets
# after the parasitics is only timed right once they are read again
set ::clock_tree_built 1
read_sdc $::env(KOBWAKE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

foreach corner {slow fast} {
  puts "slack setup $corner [format %.4f [worst_slack -corner $corner -max]]"
  puts "slack hold $corner [format %.4f [worst_slack -corner $corner -min]]"
}
