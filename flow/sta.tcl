# flow/sta.tcl: the routed nyatank_search timed at one corner, in openroad
# (OpenSTA), with only that corner's Liberty loaded (flow/run.sh runs it once
# for slow and once for fast).
#
# Reads the flow's final database and the parasitics that its final stage
# extracted (OpenRCX, 6_final.spef), the project's SDC (which sets the 5%
# derate, early and late), and writes one report that nyatank/flow.py reads:
# a header naming the corner and Liberty, then sections "== parasitics",
# "== setup", "== hold", "== worst" and "== end".
#
# Environment: NYATANK_CORNER, NYATANK_LIB, NYATANK_ODB, NYATANK_SPEF,
# NYATANK_SDC, NYATANK_REPORT. Any error exits openroad non-zero.

foreach name {NYATANK_CORNER NYATANK_LIB NYATANK_ODB NYATANK_SPEF NYATANK_SDC NYATANK_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "flow/sta.tcl: $name is not set"
  }
}
set report $::env(NYATANK_REPORT)

read_db $::env(NYATANK_ODB)
read_liberty $::env(NYATANK_LIB)
read_sdc $::env(NYATANK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(NYATANK_SPEF)

# Unconstrained endpoints, inputs without delays, missing clocks and the like
# would leave paths out of the slacks below: stop instead.
if {![check_setup -verbose]} {
  error "flow/sta.tcl: check_setup found missing constraints (see above)"
}

set out [open $report w]
puts $out "# nyatank_search routed timing (flow/sta.tcl), one corner"
puts $out "# corner: $::env(NYATANK_CORNER)"
puts $out "# liberty: $::env(NYATANK_LIB)"
puts $out "# odb: $::env(NYATANK_ODB)"
puts $out "# spef: $::env(NYATANK_SPEF)"
puts $out "== parasitics"
close $out
report_parasitic_annotation >> $report

# Every endpoint once (its worst path), all path groups (clk and the
# asynchronous reset's recovery and removal).
set out [open $report a]; puts $out "== setup"; close $out
report_checks -path_delay max -format end -digits 4 \
  -group_path_count 100000 -endpoint_path_count 1 >> $report
set out [open $report a]; puts $out "== hold"; close $out
report_checks -path_delay min -format end -digits 4 \
  -group_path_count 100000 -endpoint_path_count 1 >> $report
set out [open $report a]; puts $out "== worst"; close $out
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
set out [open $report a]; puts $out "== end"; close $out

# The worst paths in full, for the log only.
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
