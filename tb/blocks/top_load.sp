top-plate load of both DAC sides, T1 and binary steps
* ==========================================================================
* top_load.sp: DAC top-plate steps against bottom-plate steps
* ==========================================================================

.param tcyc       = 5n
.include $ROOT/cells/sopsar_ctrl.spice
.param tedge      = {ctrl_delay + 0.1n}
.param vdiff      = 4m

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
* Input, 0.5 V common mode behind 50 ohm
* --------------------------------------------------------------------------
* Each thermometer path tracks its own input: 4 mV for k = 0, then 0.25,
* 0.5 and 0.75 V for k = 1, 2 and 3, and 0.9 V for k = 3 again, each from two
* cycles ahead of its hold.
.param tk1 = {19*tcyc + tedge}
.param tk2 = {23*tcyc + tedge}
.param tk3 = {27*tcyc + tedge}
.param tk4 = {31*tcyc + tedge}
Vinp srcp 0 PWL(0 {0.5 + vdiff/2} {tk1} {0.5 + vdiff/2} {tk1 + 50p} 0.625 {tk2} 0.625 {tk2 + 50p} 0.75
+               {tk3} 0.75 {tk3 + 50p} 0.875 {tk4} 0.875 {tk4 + 50p} 0.95)
Vinn srcn 0 PWL(0 {0.5 - vdiff/2} {tk1} {0.5 - vdiff/2} {tk1 + 50p} 0.375 {tk2} 0.375 {tk2 + 50p} 0.25
+               {tk3} 0.25 {tk3 + 50p} 0.125 {tk4} 0.125 {tk4 + 50p} 0.05)
Rinp srcp vinp 50
Rinn srcn vinn 50

* --------------------------------------------------------------------------
* Clock and fine comparator clock, as in the converter
* --------------------------------------------------------------------------
Vclk      clk_src 0 PULSE(0 {vdd} 0 100p 100p {tcyc/2 - 100p} {tcyc})
Rclk      clk_src clk 50
Xclk_in   clk_mid clk      vdd 0 sg13g2_buf_2
Xclk_tree clk_buf clk_mid  vdd 0 sg13g2_buf_8
Cw_clk    clk_buf 0 15f

Xfine_gate fine_mid clk_buf fine_en vdd 0 sg13g2_nor2b_1
Xfine_buf  fine_clk fine_mid        vdd 0 sg13g2_buf_4
Cw_fine    fine_clk 0 5f

* --------------------------------------------------------------------------
* Controller outputs, one clock-to-output after each edge
* --------------------------------------------------------------------------
* A warm-up hold from 5 ns recharges the boost capacitors, which the operating
* point leaves undefined. The input is then tracked again and held at 35 ns
* (c1). T1 switches on both sides at 40 ns (c2), then the binary groups one
* side a cycle, P before N, from 45 ns to 90 ns. The DAC is then reset, and
* the paths k = 1, 2, 3 and 3 again each track for two cycles, hold, and switch their
* thermometer groups at once one cycle later, as the controller does.
.param ts1 = {tk1 + 3*tcyc}
.param ts2 = {tk2 + 3*tcyc}
.param ts3 = {tk3 + 3*tcyc}
.param ts4 = {tk4 + 3*tcyc}
Vsmp_c  smp_src 0 PWL(0 {vdd} {1*tcyc + tedge} {vdd} {1*tcyc + tedge + 50p} 0
+                     {4*tcyc + tedge} 0 {4*tcyc + tedge + 50p} {vdd}
+                     {7*tcyc + tedge} {vdd} {7*tcyc + tedge + 50p} 0
+                     {tk1} 0 {tk1 + 50p} {vdd} {tk1 + 2*tcyc} {vdd} {tk1 + 2*tcyc + 50p} 0
+                     {tk2} 0 {tk2 + 50p} {vdd} {tk2 + 2*tcyc} {vdd} {tk2 + 2*tcyc + 50p} 0
+                     {tk3} 0 {tk3 + 50p} {vdd} {tk3 + 2*tcyc} {vdd} {tk3 + 2*tcyc + 50p} 0
+                     {tk4} 0 {tk4 + 50p} {vdd} {tk4 + 2*tcyc} {vdd} {tk4 + 2*tcyc + 50p} 0)
Vfine_en en_src 0 PWL(0 0 {8*tcyc + tedge} 0 {8*tcyc + tedge + 50p} {vdd})
Vt1p    t1p_src 0 PWL(0 0 {8*tcyc + tedge} 0 {8*tcyc + tedge + 50p} {vdd} {tk1} {vdd} {tk1 + 50p} 0
+                     {ts1} 0 {ts1 + 50p} {vdd} {tk2} {vdd} {tk2 + 50p} 0
+                     {ts2} 0 {ts2 + 50p} {vdd} {tk3} {vdd} {tk3 + 50p} 0
+                     {ts3} 0 {ts3 + 50p} {vdd} {tk4} {vdd} {tk4 + 50p} 0
+                     {ts4} 0 {ts4 + 50p} {vdd})
Vt2p    t2p_src 0 PWL(0 0 {ts1} 0 {ts1 + 50p} {vdd} {tk2} {vdd} {tk2 + 50p} 0
+                     {ts2} 0 {ts2 + 50p} {vdd} {tk3} {vdd} {tk3 + 50p} 0
+                     {ts3} 0 {ts3 + 50p} {vdd} {tk4} {vdd} {tk4 + 50p} 0
+                     {ts4} 0 {ts4 + 50p} {vdd})
Vt3p    t3p_src 0 PWL(0 0 {ts3} 0 {ts3 + 50p} {vdd} {tk4} {vdd} {tk4 + 50p} 0
+                     {ts4} 0 {ts4 + 50p} {vdd})
Vt1n    t1n_src 0 PWL(0 0 {8*tcyc + tedge} 0 {8*tcyc + tedge + 50p} {vdd} {tk1} {vdd} {tk1 + 50p} 0
+                     {ts1} 0 {ts1 + 50p} {vdd} {tk2} {vdd} {tk2 + 50p} 0)
Vb16p   b16p_src 0 PWL(0 0 {9*tcyc + tedge} 0 {9*tcyc + tedge + 50p} {vdd} {tk1} {vdd} {tk1 + 50p} 0)
Vb16n   b16n_src 0 PWL(0 0 {10*tcyc + tedge} 0 {10*tcyc + tedge + 50p} {vdd} {tk1} {vdd} {tk1 + 50p} 0)
Vb8p    b8p_src  0 PWL(0 0 {11*tcyc + tedge} 0 {11*tcyc + tedge + 50p} {vdd} {tk1} {vdd} {tk1 + 50p} 0)
Vb8n    b8n_src  0 PWL(0 0 {12*tcyc + tedge} 0 {12*tcyc + tedge + 50p} {vdd} {tk1} {vdd} {tk1 + 50p} 0)
Vb4p    b4p_src  0 PWL(0 0 {13*tcyc + tedge} 0 {13*tcyc + tedge + 50p} {vdd} {tk1} {vdd} {tk1 + 50p} 0)
Vb4n    b4n_src  0 PWL(0 0 {14*tcyc + tedge} 0 {14*tcyc + tedge + 50p} {vdd} {tk1} {vdd} {tk1 + 50p} 0)
Vb2p    b2p_src  0 PWL(0 0 {15*tcyc + tedge} 0 {15*tcyc + tedge + 50p} {vdd} {tk1} {vdd} {tk1 + 50p} 0)
Vb2n    b2n_src  0 PWL(0 0 {16*tcyc + tedge} 0 {16*tcyc + tedge + 50p} {vdd} {tk1} {vdd} {tk1 + 50p} 0)
Vb1p    b1p_src  0 PWL(0 0 {17*tcyc + tedge} 0 {17*tcyc + tedge + 50p} {vdd} {tk1} {vdd} {tk1 + 50p} 0)
Vb1n    b1n_src  0 PWL(0 0 {18*tcyc + tedge} 0 {18*tcyc + tedge + 50p} {vdd} {tk1} {vdd} {tk1 + 50p} 0)

Rsmp_c  smp_src  smp_c   50
Rfine_en en_src  fine_en 50
Rt1p    t1p_src  tp0     50
Rt2p    t2p_src  tp1     50
Rt3p    t3p_src  tp2     50
Rt1n    t1n_src  tn0     50
Rb16p   b16p_src bp4     50
Rb16n   b16n_src bn4     50
Rb8p    b8p_src  bp3     50
Rb8n    b8n_src  bn3     50
Rb4p    b4p_src  bp2     50
Rb4n    b4n_src  bn2     50
Rb2p    b2p_src  bp1     50
Rb2n    b2n_src  bn1     50
Rb1p    b1p_src  bp0     50
Rb1n    b1n_src  bn0     50

* --------------------------------------------------------------------------
* Sampling switches
* --------------------------------------------------------------------------
Xsmp_pre smp_mid smp_c   vdd 0 sg13g2_buf_4
Xsmp_buf smp     smp_mid vdd 0 sg13g2_buf_8
Cw_smp   smp     0 15f
* gates of the coarse input switches, which this bench leaves out
Csmp_coarse smp 0 20f

Xboot_p vinp topp smp vdd 0 bootstrap
Xboot_n vinn topn smp vdd 0 bootstrap

* --------------------------------------------------------------------------
* DAC sides and their drivers
* --------------------------------------------------------------------------
Xdac_p topp bt1_p bt2_p bt3_p b16_p b8_p b4_p b2_p b1_p vrefp cdac
Xdac_n topn bt1_n bt2_n bt3_n b16_n b8_n b4_n b2_n b1_n vrefp cdac

Xdrv_p in_t1p in_t2p in_t3p in_16p in_8p in_4p in_2p in_1p
+ bt1_p bt2_p bt3_p b16_p b8_p b4_p b2_p b1_p vrefp vrefn 0 cdac_drv
Xdrv_n in_t1n in_t2n in_t3n in_16n in_8n in_4n in_2n in_1n
+ bt1_n bt2_n bt3_n b16_n b8_n b4_n b2_n b1_n vrefp vrefn 0 cdac_drv

Xtp0 in_t1p tp0 vdd 0 sg13g2_buf_2
Xtp1 in_t2p tp1 vdd 0 sg13g2_buf_2
Xtp2 in_t3p tp2 vdd 0 sg13g2_buf_2
Xbp4 in_16p bp4 vdd 0 sg13g2_buf_2
Xbp3 in_8p  bp3 vdd 0 sg13g2_buf_2
Xbp2 in_4p  bp2 vdd 0 sg13g2_buf_2
Xbp1 in_2p  bp1 vdd 0 sg13g2_buf_2
Xbp0 in_1p  bp0 vdd 0 sg13g2_buf_2
Xtn0 in_t1n tn0 vdd 0 sg13g2_buf_2
Xtn1 in_t2n 0   vdd 0 sg13g2_buf_2
Xtn2 in_t3n 0   vdd 0 sg13g2_buf_2
Xbn4 in_16n bn4 vdd 0 sg13g2_buf_2
Xbn3 in_8n  bn3 vdd 0 sg13g2_buf_2
Xbn2 in_4n  bn2 vdd 0 sg13g2_buf_2
Xbn1 in_2n  bn1 vdd 0 sg13g2_buf_2
Xbn0 in_1n  bn0 vdd 0 sg13g2_buf_2

* --------------------------------------------------------------------------
* Fine comparator with its bias and decision latch
* --------------------------------------------------------------------------
Xbias     0 0 vbp vdd 0 bias
Xfine     topp topn fine_clk vbp fine_p fine_n vdd 0 finecmp
Xfine_set fine   fine_n fine_b vdd 0 sg13g2_nor2_1
Xfine_rst fine_b fine_p fine   vdd 0 sg13g2_nor2_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vinp vinn topp topn fine_clk vrefp bt1_p bt2_p bt3_p b16_p b8_p b4_p b2_p b1_p bt1_n bt2_n bt3_n b16_n b8_n b4_n b2_n b1_n
tran 10p 175n 0 20p
wrdata top_load.txt vinp vinn topp topn fine_clk vrefp bt1_p bt2_p bt3_p b16_p b8_p b4_p b2_p b1_p bt1_n bt2_n bt3_n b16_n b8_n b4_n b2_n b1_n
.endc
.end
