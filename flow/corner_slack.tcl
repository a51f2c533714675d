read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
read_sdc $::env(CORNER_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# Unconstrained ports or endpoints would leave paths out of the worst slack.
if {![check_setup -verbose]} {
  error "check_setup found unconstrained timing"
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
