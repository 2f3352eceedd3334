# ---------------------------------------------------------------------------
# timing.tcl  one corner of the routed adc_logic, derated
# ---------------------------------------------------------------------------
foreach name {TIMING_LIBERTY TIMING_RESULTS} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}
set results $::env(TIMING_RESULTS)

# ---- Design -----------------------------------------------------------------

foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ---- Checks -----------------------------------------------------------------

report_units
report_parasitic_annotation -report_unannotated
if { ![check_setup -verbose] } {
  puts stderr "timing.tcl: check_setup found unconstrained or unclocked logic"
  exit 1
}
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit 0
