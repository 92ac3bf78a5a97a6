# one corner per session, as sign-off times it
foreach name {FLOW_LIBERTY FLOW_RESULTS FLOW_RCX FLOW_SDC FLOW_REPORT} {
  if { ![info exists ::env($name)] } {
    puts stderr "slack.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb

# The clock tree buffers are named after the port (clkbuf_0_in[6]). Their
# names come back from SPEF as bus bits that match nothing, which leaves the
# clock nets without parasitics, so the index is renamed away first.
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if { [regexp {\[[0-9]+\]$} $name] } {
    $inst rename [string map {[ _ ] _} $name]
  }
}

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# extraction
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_REPORT).spef
read_spef $::env(FLOW_REPORT).spef
report_parasitic_annotation -report_unannotated > $::env(FLOW_REPORT)_annotation.rpt

# paths for the reader
check_setup -verbose > $::env(FLOW_REPORT)_check.rpt
report_checks -path_delay max -format full_clock_expanded -digits 4 \
  > $::env(FLOW_REPORT)_paths.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 \
  >> $::env(FLOW_REPORT)_paths.rpt

# figures
report_worst_slack -max -digits 4 > $::env(FLOW_REPORT)_setup.rpt
report_worst_slack -min -digits 4 > $::env(FLOW_REPORT)_hold.rpt
exit 0
