# ---------------------------------------------------------------------------
# sta.tcl  -  final timing of march_ctrl at one corner
# ---------------------------------------------------------------------------

read_liberty $::env(MARCH_LIB)
read_db      $::env(MARCH_ODB)
read_sdc     $::env(MARCH_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(MARCH_SPEF)

# the SDC sets these too, and they are repeated here as the sign-off setting
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_cell_usage

# ---------------------------------------------------------------------------
# Figures for run.sh
# ---------------------------------------------------------------------------

puts "march_sta setup [format %.4f [worst_slack -max]]"
puts "march_sta hold [format %.4f [worst_slack -min]]"
if { $::env(MARCH_ANTENNA) } {
  puts "march_sta antenna [check_antennas]"
}
puts "march_sta end"
