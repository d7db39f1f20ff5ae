* ==========================================================================
* ctrl_load.spice: supply load standing in for the routed controller
* ==========================================================================

.subckt ctrl_load clk vdd vss

* The co-simulated controller draws nothing from vdd, so this load, which the
* converter benches place on the macro's vdd and vss behind the package
* (tb/harness.spice), draws the routed controller's charge per clock cycle in
* its place, just after each rising edge of the clock pin as the registers
* do. The flow's activity-annotated power gives 1.858 pC a cycle at 20 MS/s
* and 1.883 pC at 5 MS/s, 1.3 % apart, so one bank serves both speeds and is
* sized to 1.87 pC.
* Sizing: tb/blocks/ctrl_load.sp drew 1.27 pC a cycle at typ with a 33 x 20 um
* capacitor (660 um2); about 0.1 pC of that is the buffer's own, so the
* capacitor needs about (1.87 - 0.1) / 1.2 V = 1.47 pF, or 1000 um2 at the
* same density. With it the bench draws 1.838 / 1.839 pC at typ, 1.761 /
* 1.815 pC at slow and 1.831 / 1.829 pC at fast (20 / 5 MS/s; signoff sim
* tb/controller.toml ctrl_load at each corner).

Xdrv  out clk vdd vss sg13g2_buf_8              $ drives 1.5 pF with a sub-ns edge, so the charge comes inside the cycle's first quarter
XC    out vss cap_cmim w=33u l=30u              $ 990 um2, 1.47 pF: the charge per cycle above

.ends ctrl_load
