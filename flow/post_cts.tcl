# The SDC is read again with the tree built, so that port delays take a reference pin. It sets
# the port loads anew, which are timed wrongly until the parasitics are estimated again.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
