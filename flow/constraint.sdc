# ==========================================================================
# constraint.sdc: timing constraints of sopsar_ctrl
# ==========================================================================
current_design sopsar_ctrl

# --------------------------------------------------------------------------
# Clock
# --------------------------------------------------------------------------
# The report script sets ::ctrl_period to time other speeds.
set clk_period 5.0
if {[info exists ::ctrl_period]} {
  set clk_period $::ctrl_period
}

create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# --------------------------------------------------------------------------
# Comparator decisions
# --------------------------------------------------------------------------
# th[5:0] and fine come from NOR latches that change only while the
# comparators evaluate. Timing them from the falling edge keeps that window
# right at other periods.
# Windows of tb/blocks/arrival.sp, 0.1 ns wider: coarse 0.42 ns (fast) to
# 1.26 ns (slow), fine 0.48 ns (fast) to 1.58 ns (slow).
set decisions [get_ports {th[*] fine}]
set_input_delay -clock clk -clock_fall -min 0.32 [get_ports {th[*]}]
set_input_delay -clock clk -clock_fall -max 1.36 [get_ports {th[*]}]
set_input_delay -clock clk -clock_fall -min 0.38 [get_ports fine]
set_input_delay -clock clk -clock_fall -max 1.68 [get_ports fine]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y $decisions

# --------------------------------------------------------------------------
# Reset and speed select
# --------------------------------------------------------------------------
# Both pins are asynchronous and enter through two-flop synchronisers, so
# no path from them is timed.
set async_inputs [get_ports {rst_n lp}]
set_false_path -from $async_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $async_inputs

# --------------------------------------------------------------------------
# Outputs
# --------------------------------------------------------------------------
# Each output drives one sg13g2_buf_2 (about 3 fF) and its wire.
set_output_delay -clock clk 1.0 [all_outputs]
set_load 0.005 [all_outputs]

# --------------------------------------------------------------------------
# Derates
# --------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
