# Timing of the routed klavo_ctrl with one corner's Liberty loaded
foreach library $::env(KLAVO_LIBERTY) {
    read_liberty $library
}
read_db $::env(KLAVO_ODB)
read_spef $::env(KLAVO_SPEF)

set ::clock_tree_built 1
read_sdc $::env(KLAVO_SDC)
set_cmd_units -time ns

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
