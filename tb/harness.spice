* ==========================================================================
* harness.spice: package, sources and loads of the converter benches
* ==========================================================================
* The including deck sets fin, amp, offset, phase, trst, ripple and tripple,
* and drives clk and lp through 50 ohm (tb/clock.spice at one speed).

.include $ROOT/cells/sopsar_ctrl.spice
.include $ROOT/cells/sopsar.spice

* --------------------------------------------------------------------------
* Supplies and references through the package
* --------------------------------------------------------------------------
* Supplies ramp up from zero, because the operating point of the latches and
* the co-simulated controller does not converge with the supplies already on.
Vvdd   vdd_r   0 pwl(0 0 1n 0 21n {vdd})
Vrip   vdd_b   vdd_r sin(0 {ripple} 7e6 {tripple})
Rp_vdd vdd_b   vdd_l   0.2
Lp_vdd vdd_l   vdd     2n
Rp_vss vss     vss_l   0.2
Lp_vss vss_l   0       2n
Vvrefp vrefp_b 0 pwl(0 0 1n 0 21n {vrefp})
Rp_rp  vrefp_b vrefp_l 0.2
Lp_rp  vrefp_l vrefp   2n
Vvrefn vrefn_b 0 pwl(0 {vrefn} 1n {vrefn})
Rp_rn  vrefn_b vrefn_l 0.2
Lp_rn  vrefn_l vrefn   2n

* --------------------------------------------------------------------------
* Input, clock and controls through 50 ohm
* --------------------------------------------------------------------------
Vinp src_p 0 sin({0.5 + offset / 2} {amp / 2} {fin} 0 0 {phase})
Rinp src_p vinp 50
Vinn src_n 0 sin({0.5 - offset / 2} {-amp / 2} {fin} 0 0 {phase})
Rinn src_n vinn 50

* trst lies between rising clock edges, because the reset synchroniser would
* otherwise race the clock
Vrst rst_s 0 pwl(0 0 {trst} 0 {trst + 100p} {vdd})
Rrst rst_s rst_n 50

* the stimulus as the posts read it
.csparam amplitude_v = {amp}
.csparam frequency_hz = {fin}
.csparam phase_deg = {phase}

* --------------------------------------------------------------------------
* Converter and output loads
* --------------------------------------------------------------------------
Xadc vinp vinn vrefp vrefn vdd vss clk rst_n lp d0 d1 d2 d3 d4 d5 d6 d7 valid sopsar
Cd0 d0 0 20f
Cd1 d1 0 20f
Cd2 d2 0 20f
Cd3 d3 0 20f
Cd4 d4 0 20f
Cd5 d5 0 20f
Cd6 d6 0 20f
Cd7 d7 0 20f
Cvl valid 0 20f

* --------------------------------------------------------------------------
* Controller supply load
* --------------------------------------------------------------------------
* The co-simulated controller draws nothing from vdd, so a clocked bank of kit
* cells (cells/ctrl_load.spice) draws the routed controller's charge per cycle
* from the macro's vdd and vss behind the package. Vctrl only measures its
* current, so that the posts can keep the controller out of the converter's
* power, as the power rows require, and print the charge per cycle.
Vctrl vdd vdd_ctrl 0
Xctrl_load clk vdd_ctrl vss ctrl_load
