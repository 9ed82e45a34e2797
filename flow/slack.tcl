# ONE CORNER
set corner $::env(SLACK_CORNER)
read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
set_cmd_units -time ns
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# WORST SLACKS
puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
