coarse flash against the DAC sample, three ramps at the sine's slopes
* ==========================================================================
* coarse_errors.sp: coarse attenuation, tap errors and sample error
* ==========================================================================

.param tcyc       = 5n
.include $ROOT/cells/sopsar_ctrl.spice
.param tedge      = {ctrl_delay + 0.1n}
.param slope      = 4.9e7

* --------------------------------------------------------------------------
* Supply and references through the package
* --------------------------------------------------------------------------
Vdd_pin   vdd_pin  0 {vdd}
Ldd       vdd_pin  vdd_l  2n
Rdd       vdd_l    vdd    0.2
Vrefp_pin refp_pin 0 {vrefp}
Lrefp     refp_pin refp_l 2n
Rrefp     refp_l   vrefp  0.2
Vrefn_pin refn_pin 0 {vrefn}
Lrefn     refn_pin refn_l 2n
Rrefn     refn_l   vrefn  0.2

Xdecap_ref vrefp vrefn decap_ref
Xdecap_vdd vdd   0     decap_vdd

* --------------------------------------------------------------------------
* Input ramps behind 50 ohm
* --------------------------------------------------------------------------
* Each ramp passes its level at the controller's sampling edge with the
* slope that the -1 dBFS, 8.75 MHz sine has there. The first sample only
* charges the boost capacitors. Samples fall at 15, 35, 55 and 75 ns.
.param ts1 = {3*tcyc + tedge}
.param ts2 = {7*tcyc + tedge}
.param ts3 = {11*tcyc + tedge}
.param ts4 = {15*tcyc + tedge}
.param x2  = 0.05
.param x3  = 0.375
.param x4  = -0.625
.param s2  = {slope}
.param s3  = {-0.906*slope}
.param s4  = {0.713*slope}
Vramp ramp 0 PWL(0 0 {ts1 + 5n} 0
+                {ts1 + 5.1n} {x2 - s2*(3*tcyc - 0.1n)} {ts2} {x2} {ts2 + 5n} {x2 + s2*5n}
+                {ts2 + 5.1n} {x3 - s3*(3*tcyc - 0.1n)} {ts3} {x3} {ts3 + 5n} {x3 + s3*5n}
+                {ts3 + 5.1n} {x4 - s4*(3*tcyc - 0.1n)} {ts4} {x4} {ts4 + 5n} {x4 + s4*5n})
Binp srcp 0 V = 0.5 + V(ramp)/2
Binn srcn 0 V = 0.5 - V(ramp)/2
Rinp srcp vinp 50
Rinn srcn vinn 50

* --------------------------------------------------------------------------
* Clock and comparator clocks, as in the converter
* --------------------------------------------------------------------------
Vclk      clk_src 0 PULSE(0 {vdd} 0 100p 100p {tcyc/2 - 100p} {tcyc})
Rclk      clk_src clk 50
Xclk_in   clk_mid clk      vdd 0 sg13g2_buf_2
Xclk_tree clk_buf clk_mid  vdd 0 sg13g2_buf_8
Cw_clk    clk_buf 0 15f

Xcoarse_gate coarse_mid clk_buf coarse_en vdd 0 sg13g2_nor2b_1
Xcoarse_buf  coarse_clk coarse_mid        vdd 0 sg13g2_buf_8
Cw_coarse    coarse_clk 0 15f

* --------------------------------------------------------------------------
* Controller outputs: track three cycles, hold and decide in the fourth
* --------------------------------------------------------------------------
Vsmp_c  smp_src  0 PULSE({vdd} 0 {3*tcyc + tedge} 50p 50p {tcyc - 50p} {4*tcyc})
Vhold_c hold_src 0 PULSE(0 {vdd} {3*tcyc + tedge} 50p 50p {tcyc - 50p} {4*tcyc})
Rsmp_c  smp_src  smp_c  50
Rsmpe_c smp_src  smpe_c 50
Rhold_c hold_src hold_c 50
Rcoarse_en hold_src coarse_en 50

Xsmpe_buf smpe     smpe_c   vdd 0 sg13g2_buf_4
Xsmp_pre  smp_mid  smp_c    vdd 0 sg13g2_buf_4
Xsmp_buf  smp      smp_mid  vdd 0 sg13g2_buf_8
Cw_smpe   smpe     0 10f
Cw_smp    smp      0 15f
Xhold_dly hold_mid hold_c   vdd 0 sg13g2_dlygate4sd3_1
Xhold_buf hold     hold_mid vdd 0 sg13g2_buf_4
Cw_hold   hold     0 10f

* --------------------------------------------------------------------------
* Ladder, coarse flash and decision latches
* --------------------------------------------------------------------------
Xladder vrefp vrefn 0 vdd 0 t3 t5 t7 t9 t11 t12 t13 ladder
Xcoarse vinp vinn t3 t5 t7 t9 t11 t13 t12 smp smpe hold
+ cp0 cp1 cp2 cp3 cp4 cp5 cn0 cn1 cn2 cn3 cn4 cn5 vdd 0 coarse_th

Xsa0 cp0 cn0 coarse_clk sa_p0 sa_n0 vdd 0 strongarm
Xsa1 cp1 cn1 coarse_clk sa_p1 sa_n1 vdd 0 strongarm
Xsa2 cp2 cn2 coarse_clk sa_p2 sa_n2 vdd 0 strongarm
Xsa3 cp3 cn3 coarse_clk sa_p3 sa_n3 vdd 0 strongarm
Xsa4 cp4 cn4 coarse_clk sa_p4 sa_n4 vdd 0 strongarm
Xsa5 cp5 cn5 coarse_clk sa_p5 sa_n5 vdd 0 strongarm

Xth0_set th0 sa_n0 th0_b vdd 0 sg13g2_nor2_1
Xth0_rst th0_b sa_p0 th0 vdd 0 sg13g2_nor2_1
Xth1_set th1 sa_n1 th1_b vdd 0 sg13g2_nor2_1
Xth1_rst th1_b sa_p1 th1 vdd 0 sg13g2_nor2_1
Xth2_set th2 sa_n2 th2_b vdd 0 sg13g2_nor2_1
Xth2_rst th2_b sa_p2 th2 vdd 0 sg13g2_nor2_1
Xth3_set th3 sa_n3 th3_b vdd 0 sg13g2_nor2_1
Xth3_rst th3_b sa_p3 th3 vdd 0 sg13g2_nor2_1
Xth4_set th4 sa_n4 th4_b vdd 0 sg13g2_nor2_1
Xth4_rst th4_b sa_p4 th4 vdd 0 sg13g2_nor2_1
Xth5_set th5 sa_n5 th5_b vdd 0 sg13g2_nor2_1
Xth5_rst th5_b sa_p5 th5 vdd 0 sg13g2_nor2_1

* --------------------------------------------------------------------------
* DAC sample: switches, both sides on vrefp, fine comparator in reset
* --------------------------------------------------------------------------
Xboot_p vinp topp smp vdd 0 bootstrap
Xboot_n vinn topn smp vdd 0 bootstrap

Xdac_p topp bt1_p bt2_p bt3_p b16_p b8_p b4_p b2_p b1_p vrefp cdac
Xdac_n topn bt1_n bt2_n bt3_n b16_n b8_n b4_n b2_n b1_n vrefp cdac
Xdrv_p 0 0 0 0 0 0 0 0 bt1_p bt2_p bt3_p b16_p b8_p b4_p b2_p b1_p vrefp vrefn 0 cdac_drv
Xdrv_n 0 0 0 0 0 0 0 0 bt1_n bt2_n bt3_n b16_n b8_n b4_n b2_n b1_n vrefp vrefn 0 cdac_drv

Xbias 0 0 vbp vdd 0 bias
Xfine topp topn 0 vbp fine_p fine_n vdd 0 finecmp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save coarse_clk topp topn t3 t5 t7 t9 t11 t13 cp0 cp1 cp2 cp3 cp4 cp5 cn0 cn1 cn2 cn3 cn4 cn5
tran 10p 81n 0 20p
wrdata coarse_errors.txt coarse_clk topp topn t3 t5 t7 t9 t11 t13 cp0 cp1 cp2 cp3 cp4 cp5 cn0 cn1 cn2 cn3 cn4 cn5
.endc
.end
