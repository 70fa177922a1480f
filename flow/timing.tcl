# column_ctrl timing and power at one Liberty corner

# Load the routed netlist and its parasitics
read_liberty $::env(COLUMN_LIBERTY)
read_verilog $::env(COLUMN_NETLIST)
link_design column_ctrl
read_spef $::env(COLUMN_SPEF)

# Read the constraints on the built tree, then the parasitics again, because OpenSTA
# times a load that was set after them wrongly until they are read anew
set ::clock_tree_built 1
source $::env(COLUMN_SDC)
read_spef $::env(COLUMN_SPEF)

# Report the annotation and the worst paths
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

# Switch every input in one clock of ten
set_power_activity -input -activity 0.1
report_power -digits 4

# Print the figures
puts "figure registers [llength [all_registers]]"
puts "figure setup_slack_ns [worst_slack -max]"
puts "figure hold_slack_ns [worst_slack -min]"
puts "figure power_w [lindex [sta::design_power [sta::cmd_scene]] 3]"
