* ==========================================================================
* sopsar_ctrl.spice: conversion controller, Verilator model in d_cosim
* ==========================================================================

* The d_cosim delay carries the routed block's clock-to-output, because
* dac_bridge has no delay of its own. It follows the supply: the flow's slow
* figure at 1.08 V, typical at 1.2 V and fast at 1.32 V (tools/flow.sh,
* clk_to_out_*_ns, 5 % derate included). Block benches that time their
* stand-in controller edges by it include this file.
.param ctrl_delay = {vdd < 1.14 ? 1.098n : vdd < 1.26 ? 0.697n : 0.449n}

.subckt sopsar_ctrl clk rst_n lp th0 th1 th2 th3 th4 th5 fine smp smpe hold
+ coarse_en fine_en tp0 tp1 tp2 tn0 tn1 tn2 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2
+ bn3 bn4 d0 d1 d2 d3 d4 d5 d6 d7 valid lp_q settle vdd vss

* input bridges
Ain [clk rst_n lp th5 th4 th3 th2 th1 th0 fine]
+   [dclk drst_n dlp dth5 dth4 dth3 dth2 dth1 dth0 dfine] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* controller
Actrl [dclk drst_n dlp dth5 dth4 dth3 dth2 dth1 dth0 dfine]
+     [dsmp dsmpe dhold dcoarse_en dfine_en dtp2 dtp1 dtp0 dtn2 dtn1 dtn0
+      dbp4 dbp3 dbp2 dbp1 dbp0 dbn4 dbn3 dbn2 dbn1 dbn0
+      dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid dlp_q dsettle] ctrl_model
.model ctrl_model d_cosim simulation="$ROOT/build/ctrl/sopsar_ctrl.so" delay={ctrl_delay}

* output bridges
Aout [dsmp dsmpe dhold dcoarse_en dfine_en dtp2 dtp1 dtp0 dtn2 dtn1 dtn0
+     dbp4 dbp3 dbp2 dbp1 dbp0 dbn4 dbn3 dbn2 dbn1 dbn0
+     dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid dlp_q dsettle]
+    [smp smpe hold coarse_en fine_en tp2 tp1 tp0 tn2 tn1 tn0
+     bp4 bp3 bp2 bp1 bp0 bn4 bn3 bn2 bn1 bn0
+     d7 d6 d5 d4 d3 d2 d1 d0 valid lp_q settle] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p
.ends sopsar_ctrl
