# Routed timing and checks of ia_ctrl

foreach name {IA_ODB IA_SDC IA_LIB IA_RCX IA_CHECK} {
  if {![info exists ::env($name)]} {
    puts "error: $name is not set"
    exit 1
  }
}

# Load one corner
read_db $::env(IA_ODB)
read_liberty $::env(IA_LIB)
read_sdc $::env(IA_SDC)
set_propagated_clock [all_clocks]
if {[llength [all_clocks]] != 1} {
  puts "error: expected one clock, found [llength [all_clocks]]"
  exit 1
}

# Check routing and antennas of the final layout
# Run the checks ahead of extraction, because check_drc after
# extract_parasitics finds shorts and area faults that are not in the layout.
if {[info exists ::env(IA_DRC_REPORT)]} {
  drt::check_drc -output_file $::env(IA_DRC_REPORT)
  puts "antenna violations [check_antennas]"
}

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(IA_RCX)

# Report the worst slack
if {$::env(IA_CHECK) eq "setup"} {
  report_worst_slack -max -digits 4
} elseif {$::env(IA_CHECK) eq "hold"} {
  report_worst_slack -min -digits 4
} else {
  puts "error: IA_CHECK must be setup or hold"
  exit 1
}

