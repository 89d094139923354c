# ============================================================================
# corner_timing.tcl    Worst slack of the routed block at one corner
# ============================================================================
foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)

# The SDC leaves the clock ideal for synthesis, so the built tree is
# propagated here, as the flow does after clock tree synthesis.
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
