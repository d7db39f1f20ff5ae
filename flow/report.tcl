# ==========================================================================
# report.tcl: routed timing, rule checks and power of sopsar_ctrl
# ==========================================================================
# Run by tools/flow.sh, which sets REPORT_STEP (timing or power),
# RESULTS_DIR, REPORT_DIR, LAYOUT_FAULTS, DUMP_20 and DUMP_5.

set lib_dir   $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set rcx_rules $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
set sdc_file  [file join [file dirname [info script]] constraint.sdc]
set results   $::env(RESULTS_DIR)
set reports   $::env(REPORT_DIR)

set libs(slow) $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
set libs(fast) $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
set libs(typ)  $lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib

# Wire scaling of the slow and fast corners against the nominal rules.
set rc_factor(slow) 1.11
set rc_factor(fast) 0.89
set rc_factor(typ)  1.00

proc figure {name value} {
  puts "$name = $value"
}

proc apply_constraints {period} {
  set ::ctrl_period $period
  read_sdc $::sdc_file
  set_propagated_clock [all_clocks]
}

# --------------------------------------------------------------------------
# Design and parasitics
# --------------------------------------------------------------------------
read_db $results/6_final.odb

proc load_corners {corners} {
  define_corners {*}$corners
  foreach corner $corners {
    read_liberty -corner $corner $::libs($corner)
  }

  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::rcx_rules
  foreach corner $corners {
    set factor $::rc_factor($corner)
    adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
    write_spef $::reports/$corner.spef
  }
  foreach corner $corners {
    read_spef -corner $corner $::reports/$corner.spef
  }
}

# --------------------------------------------------------------------------
# Clock-to-output for the co-simulation delay
# --------------------------------------------------------------------------
# The latest registered output after the clk pin at one corner. lp_q is left
# out, because it passes the lp pin through while loading.
proc report_clock_to_output {name corner} {
  set registered [get_ports {smp smpe hold coarse_en fine_en tp[*] tn[*] bp[*] bn[*] \
                             d[*] valid settle}]
  set arrivals {}
  foreach path [find_timing_paths -to $registered -path_delay max -corner $corner \
                  -group_path_count 100 -endpoint_path_count 1] {
    lappend arrivals [sta::PathEnd_data_arrival_time $path]
  }
  if {[llength $arrivals] == 0} {
    error "no registered output path for $name"
  }
  figure $name [sta::format_time [tcl::mathfunc::max {*}$arrivals] 3]
}

# --------------------------------------------------------------------------
# Timing and rule checks, slow and fast
# --------------------------------------------------------------------------
proc report_timing_step {} {
  load_corners {slow fast}
  apply_constraints 5.0

  report_checks -path_delay max -group_path_count 5 -fields {fanout cap slew} \
    > $::reports/setup.rpt
  report_checks -path_delay min -group_path_count 5 -fields {fanout cap slew} \
    > $::reports/hold.rpt
  report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $::reports/electrical.rpt
  report_clock_skew > $::reports/skew.rpt
  report_clock_skew -hold >> $::reports/skew.rpt

  # clock gates left after synthesis and repair
  set gates [get_cells -quiet -filter "ref_name == sg13g2_lgcp_1" *]
  puts "clock gates: [llength $gates]"

  figure setup_slack_ns [format %.3f [sta::worst_slack -max]]
  figure hold_slack_ns  [format %.3f [sta::worst_slack -min]]
  figure period_ns      [format %.2f [get_property [get_clocks clk] period]]

  # routing faults from the router's last report, one block per fault
  set channel [open $::reports/5_route_drc.rpt]
  set route_faults [regexp -all -line {^\s*violation type:} [read $channel]]
  close $channel

  set antenna_nets [check_antennas -report_file $::reports/antennas.rpt]
  set electrical [expr {[sta::max_slew_violation_count] \
                        + [sta::max_capacitance_violation_count] \
                        + [sta::max_fanout_violation_count]}]
  set layout_faults $::env(LAYOUT_FAULTS)
  puts "route $route_faults, antenna $antenna_nets, electrical $electrical,\
        layout $layout_faults"
  figure violations [expr {$route_faults + $antenna_nets + $electrical + $layout_faults}]

  report_clock_to_output clk_to_out_slow_ns slow
  report_clock_to_output clk_to_out_fast_ns fast

  apply_constraints 3.57
  report_checks -path_delay max -fields {fanout cap slew} > $::reports/setup_357.rpt
  foreach corner {slow fast} {
    figure slack_357_${corner}_ns [format %.3f [sta::worst_slack -max -corner $corner]]
  }
}

# --------------------------------------------------------------------------
# Power, typical
# --------------------------------------------------------------------------
# Activity comes from the logic bench on the routed netlist, one dump at each
# speed. Every pin must take its activity from the dump, because a pin left
# out would fall back to the tool's own propagation. The pins are cleared
# before each dump, so the second cannot lean on the first, and a dump made
# at the other clock period is refused. The charge per clock cycle is the
# power over 1.2 V and the clock frequency.
proc read_activity {dump} {
  if {![file exists $dump] || [file size $dump] == 0} {
    error "no activity dump $dump"
  }
  unset_power_activity -pins [get_pins *]
  unset_power_activity -input_ports [all_inputs -no_clocks]
  sta::redirect_string_begin
  read_vcd -scope ctrl_tb/dut $dump
  set messages [sta::redirect_string_end]
  puts -nonewline $messages
  if {[string match "*differs from SDC clock period*" $messages]} {
    error "$dump was not simulated at the clock period of its speed"
  }
  set report $::reports/[file rootname [file tail $dump]]_annotation.rpt
  report_activity_annotation -report_unannotated > $report
  set channel [open $report]
  set text [read $channel]
  close $channel
  if {![regexp -line {^vcd\s+(\d+)$} $text -> annotated]
      || ![regexp -line {^unannotated\s+(\d+)$} $text -> unannotated]} {
    error "no annotation counts in $report"
  }
  if {$annotated == 0 || $unannotated != 0} {
    error "$dump annotated $annotated pins and left $unannotated, see $report"
  }
  puts "$dump: $annotated pins annotated"
}

proc report_power_step {} {
  load_corners {typ}
  apply_constraints 5.0
  report_clock_to_output clk_to_out_typ_ns typ

  # 28 MS/s is asked for at typical only
  apply_constraints 3.57
  report_checks -path_delay max -fields {fanout cap slew} > $::reports/setup_357_typ.rpt
  figure slack_357_typ_ns [format %.3f [sta::worst_slack -max]]

  foreach {speed period} {20 5.0 5 20.0} {
    apply_constraints $period
    read_activity $::env(DUMP_$speed)
    set report $::reports/power_${speed}_mw.rpt
    report_power > $report
    set channel [open $report]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> total]} {
      error "no total in $report"
    }
    figure power_${speed}_mw [format %.4f [expr {$total * 1e3}]]
    figure charge_${speed}_pc [format %.3f [expr {$total * $period * 1e-9 / 1.2 * 1e12}]]
  }
}

switch $::env(REPORT_STEP) {
  timing  { report_timing_step }
  power   { report_power_step }
  default { error "unknown REPORT_STEP $::env(REPORT_STEP)" }
}
