# worst setup and hold slack of the routed orit_pair at one corner
read_liberty $::env(ORIT_LIBERTY)
read_db $::env(ORIT_RESULTS)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(ORIT_SDC_FILE)
read_spef $::env(ORIT_RESULTS)/6_final.spef
report_parasitic_annotation

check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
