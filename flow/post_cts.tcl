# timing repair on the built tree
set ::clock_tree_built 1
source $::env(ORIT_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose

# The tree's buffers and nets are named after the clock net, inputs[0], and read_spef does not
# find such names again in the final SPEF. Their brackets become underscores here, before routing.
set block [ord::get_db_block]
foreach object [concat [$block getInsts] [$block getNets]] {
  set name [$object getName]
  if {[regexp {^clk(buf|net)_.*\[} $name]} {
    $object rename [string map {[ _ ] _} $name]
  }
}
