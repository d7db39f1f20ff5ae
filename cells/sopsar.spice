* ==========================================================================
* sopsar.spice: converter top level, fine loop, buffers and decoupling
* ==========================================================================

.subckt sopsar vinp vinn vrefp vrefn vdd vss clk rst_n lp
+ d0 d1 d2 d3 d4 d5 d6 d7 valid

* --------------------------------------------------------------------------
* Fine loop with the controller
* --------------------------------------------------------------------------
Xloop vinp vinn vrefp vrefn vdd vss clk rst_n lp th0 th1 th2 th3 th4 th5
+ clk_buf smp smpe_c hold_c coarse_clk lp_q topp topn fine_clk fine_p fine_n
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 valid_c fine_loop

* --------------------------------------------------------------------------
* Coarse sampling phases
* --------------------------------------------------------------------------
* smpe opens the coarse top plates one buffer ahead of the bootstrapped switches
Xsmpe_buf  smpe       smpe_c   vdd vss sg13g2_buf_4
Cw_smpe    smpe       vss      10f

* hold waits the long delay cell so that the coarse input switches, which open
* one short delay cell after smp, are open before the taps close
Xhold_dly  hold_mid   hold_c   vdd vss sg13g2_dlygate4sd3_1
Xhold_buf  hold       hold_mid vdd vss sg13g2_buf_4
Cw_hold    hold       vss      10f

* --------------------------------------------------------------------------
* Reference ladder
* --------------------------------------------------------------------------
Xladder vrefp vrefn lp_q vdd vss t3 t5 t7 t9 t11 t12 t13 ladder

* --------------------------------------------------------------------------
* Coarse flash
* --------------------------------------------------------------------------
Xcoarse vinp vinn t3 t5 t7 t9 t11 t13 t12 smp smpe hold
+ cp0 cp1 cp2 cp3 cp4 cp5 cn0 cn1 cn2 cn3 cn4 cn5 vdd vss coarse_th

Xsa0 cp0 cn0 coarse_clk sa_p0 sa_n0 vdd vss strongarm
Xsa1 cp1 cn1 coarse_clk sa_p1 sa_n1 vdd vss strongarm
Xsa2 cp2 cn2 coarse_clk sa_p2 sa_n2 vdd vss strongarm
Xsa3 cp3 cn3 coarse_clk sa_p3 sa_n3 vdd vss strongarm
Xsa4 cp4 cn4 coarse_clk sa_p4 sa_n4 vdd vss strongarm
Xsa5 cp5 cn5 coarse_clk sa_p5 sa_n5 vdd vss strongarm

* decision latches hold each result through the comparator's reset
Xth0_set th0 sa_n0 th0_b vdd vss sg13g2_nor2_1
Xth0_rst th0_b sa_p0 th0 vdd vss sg13g2_nor2_1
Xth1_set th1 sa_n1 th1_b vdd vss sg13g2_nor2_1
Xth1_rst th1_b sa_p1 th1 vdd vss sg13g2_nor2_1
Xth2_set th2 sa_n2 th2_b vdd vss sg13g2_nor2_1
Xth2_rst th2_b sa_p2 th2 vdd vss sg13g2_nor2_1
Xth3_set th3 sa_n3 th3_b vdd vss sg13g2_nor2_1
Xth3_rst th3_b sa_p3 th3 vdd vss sg13g2_nor2_1
Xth4_set th4 sa_n4 th4_b vdd vss sg13g2_nor2_1
Xth4_rst th4_b sa_p4 th4 vdd vss sg13g2_nor2_1
Xth5_set th5 sa_n5 th5_b vdd vss sg13g2_nor2_1
Xth5_rst th5_b sa_p5 th5 vdd vss sg13g2_nor2_1

* --------------------------------------------------------------------------
* Outputs
* --------------------------------------------------------------------------
Xd0    d0    dc0     vdd vss sg13g2_buf_2
Xd1    d1    dc1     vdd vss sg13g2_buf_2
Xd2    d2    dc2     vdd vss sg13g2_buf_2
Xd3    d3    dc3     vdd vss sg13g2_buf_2
Xd4    d4    dc4     vdd vss sg13g2_buf_2
Xd5    d5    dc5     vdd vss sg13g2_buf_2
Xd6    d6    dc6     vdd vss sg13g2_buf_2
Xd7    d7    dc7     vdd vss sg13g2_buf_2
Xvalid valid valid_c vdd vss sg13g2_buf_2

.ends sopsar


* ==========================================================================
* Fine loop
* ==========================================================================
* The fine-loop bench instantiates this subcircuit as it stands, so a change
* here reaches that bench too. topp, topn, fine_clk, fine_p and fine_n are
* ports only because the converter benches probe them as nets of sopsar.
.subckt fine_loop vinp vinn vrefp vrefn vdd vss clk rst_n lp th0 th1 th2 th3 th4 th5
+ clk_buf smp smpe_c hold_c coarse_clk lp_q topp topn fine_clk fine_p fine_n
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 valid_c

* --------------------------------------------------------------------------
* Clock, reset and mode inputs
* --------------------------------------------------------------------------
Xclock    clk      clk_buf  vdd vss clock_tree
Xrst_in   rst_buf  rst_n    vdd vss sg13g2_buf_1
Xlp_in    lp_buf   lp       vdd vss sg13g2_buf_1

* --------------------------------------------------------------------------
* Controller
* --------------------------------------------------------------------------
Xctrl clk_buf rst_buf lp_buf th0 th1 th2 th3 th4 th5 fine
+ smp_c smpe_c hold_c coarse_en fine_en tp0 tp1 tp2 tn0 tn1 tn2
+ bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 valid_c lp_c settle_c vdd vss sopsar_ctrl

* --------------------------------------------------------------------------
* Mode outputs
* --------------------------------------------------------------------------
Xlp_buf     lp_q       lp_c     vdd vss sg13g2_buf_2   $ 35 um of ladder and bias gates, near 60 fF with wire, 103 ps at wn 1 um into 50 fF (typ delay table)
Xsettle_buf settle     settle_c vdd vss sg13g2_buf_1   $ 9.5 um of bias gates, near 20 fF with wire, 91 ps at wn 0.5 um into 20 fF (typ delay table)
Cw_lp       lp_q       vss      10f
Cw_settle   settle     vss      5f

* --------------------------------------------------------------------------
* Sampling phase
* --------------------------------------------------------------------------
Xsmp_pre   smp_mid    smp_c    vdd vss sg13g2_buf_4   $ keeps smp within 100 ps of smpe at slow
Xsmp_buf   smp        smp_mid  vdd vss sg13g2_buf_8   $ two bootstraps and the coarse input gates, near 150 fF, 57 ps at wn 4 um into 100 fF (typ delay table)
Cw_smp     smp        vss      15f

* --------------------------------------------------------------------------
* Comparator clocks, evaluate while clk is low and enabled
* --------------------------------------------------------------------------
Xcoarse_gate coarse_mid clk_buf coarse_en vdd vss sg13g2_nor2b_1
Xcoarse_buf  coarse_clk coarse_mid        vdd vss sg13g2_buf_8   $ six StrongARM clocks and 15 fF, under 60 ps at wn 4 um into 100 fF (typ delay table)
Xfine_gate   fine_mid   clk_buf fine_en   vdd vss sg13g2_nor2b_1
Xfine_buf    fine_clk   fine_mid          vdd vss sg13g2_buf_4   $ one comparator clock, 20 fF, 37 ps at wn 2 um (typ delay table)
Cw_coarse    coarse_clk vss               15f
Cw_fine      fine_clk   vss               5f

* --------------------------------------------------------------------------
* Bias and decoupling
* --------------------------------------------------------------------------
Xbias   lp_q settle vbp vdd vss bias
Xdecap_ref vrefp vrefn decap_ref
Xdecap_vdd vdd   vss   decap_vdd

* --------------------------------------------------------------------------
* Sampling switches and DAC
* --------------------------------------------------------------------------
Xboot_p vinp topp smp vdd vss bootstrap
Xboot_n vinn topn smp vdd vss bootstrap

Xdac_p topp bt1_p bt2_p bt3_p b16_p b8_p b4_p b2_p b1_p vrefp cdac
Xdac_n topn bt1_n bt2_n bt3_n b16_n b8_n b4_n b2_n b1_n vrefp cdac

Xdrv_p in_t1p in_t2p in_t3p in_16p in_8p in_4p in_2p in_1p
+ bt1_p bt2_p bt3_p b16_p b8_p b4_p b2_p b1_p vrefp vrefn vss cdac_drv
Xdrv_n in_t1n in_t2n in_t3n in_16n in_8n in_4n in_2n in_1n
+ bt1_n bt2_n bt3_n b16_n b8_n b4_n b2_n b1_n vrefp vrefn vss cdac_drv

* switch bits from the controller
Xtp0 in_t1p tp0 vdd vss sg13g2_buf_2
Xtp1 in_t2p tp1 vdd vss sg13g2_buf_2
Xtp2 in_t3p tp2 vdd vss sg13g2_buf_2
Xbp4 in_16p bp4 vdd vss sg13g2_buf_2
Xbp3 in_8p  bp3 vdd vss sg13g2_buf_2
Xbp2 in_4p  bp2 vdd vss sg13g2_buf_2
Xbp1 in_2p  bp1 vdd vss sg13g2_buf_2
Xbp0 in_1p  bp0 vdd vss sg13g2_buf_2
Xtn0 in_t1n tn0 vdd vss sg13g2_buf_2
Xtn1 in_t2n tn1 vdd vss sg13g2_buf_2
Xtn2 in_t3n tn2 vdd vss sg13g2_buf_2
Xbn4 in_16n bn4 vdd vss sg13g2_buf_2
Xbn3 in_8n  bn3 vdd vss sg13g2_buf_2
Xbn2 in_4n  bn2 vdd vss sg13g2_buf_2
Xbn1 in_2n  bn1 vdd vss sg13g2_buf_2
Xbn0 in_1n  bn0 vdd vss sg13g2_buf_2

* --------------------------------------------------------------------------
* Fine comparator
* --------------------------------------------------------------------------
Xfine topp topn fine_clk vbp fine_p fine_n vdd vss finecmp
Xfine_set fine   fine_n fine_b vdd vss sg13g2_nor2_1
Xfine_rst fine_b fine_p fine   vdd vss sg13g2_nor2_1

.ends fine_loop


* ==========================================================================
* Clock input
* ==========================================================================
.subckt clock_tree clk clk_buf vdd vss
Xclk_in   clk_mid  clk      vdd vss sg13g2_buf_2
Xclk_tree clk_buf  clk_mid  vdd vss sg13g2_buf_8   $ about 60 fF of gates and wire, 39 ps at wn 4 um into 50 fF (typ delay table)
Cw_clk    clk_buf  vss      15f
.ends clock_tree
