# ==========================================================================
# gated_clocks.tcl: clock tree stops at the clock gates
# ==========================================================================
# clk drives the eight sg13g2_lgcp_1 gates and nothing else, and each gate
# drives at most eight registers next to it. Every register is then one gate
# from the pin, and a clock buffer anywhere would only add delay and power,
# so CTS is told to leave all of these nets alone.
set clock_nets {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] == "sg13g2_lgcp_1"} {
    lappend clock_nets [[[$inst findITerm GCLK] getNet] getName]
    lappend clock_nets [[[$inst findITerm CLK] getNet] getName]
  }
}
if {[llength $clock_nets] == 0} {
  error "no sg13g2_lgcp_1 clock gate in the design"
}
set_cts_config -skip_nets [lsort -unique $clock_nets]
