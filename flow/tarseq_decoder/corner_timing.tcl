# Timing of the routed decoder at one corner, with that corner's Liberty alone
foreach name {DECODER_RESULTS DECODER_LIBERTY DECODER_SDC DECODER_REPORTS} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}
set results $::env(DECODER_RESULTS)
set reports $::env(DECODER_REPORTS)

read_liberty $::env(DECODER_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The SDC sets port loads, and OpenSTA times a load set after the SPEF wrongly
# until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(DECODER_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Reports
check_setup -verbose > $reports/check_setup.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 > $reports/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt

# Figures
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach {name value} [list setup $setup hold $hold] {
  if {abs($value) > 1e-3} { error "no constrained path for $name" }
  puts [format "corner_%s_slack_ns %.4f" $name [expr {$value * 1e9}]]
}
