Sopsar input capacitance while tracking
* ==========================================================================
* input_cap.sp: input capacitance of each side while tracking
* ==========================================================================

.param vcm    = 0.5
.param vstep  = 0.1
.param ttrack = 30n
.param tramp0 = 50n
.param tramp1 = 80n
.csparam vstep_v  = {vstep}
.csparam tramp0_s = {tramp0}
.csparam tramp1_s = {tramp1}

* --------------------------------------------------------------------------
* Supply and references through the package
* The supplies ramp up from zero, because the latches have no operating point
* with them already on.
* --------------------------------------------------------------------------
Vdd_pin   vdd_pin  0 PWL(0 0 1n 0 21n {vdd})
Ldd       vdd_pin  vdd_l  2n
Rdd       vdd_l    vdd    0.2
Vrefp_pin refp_pin 0 PWL(0 0 1n 0 21n {vrefp})
Lrefp     refp_pin refp_l 2n
Rrefp     refp_l   vrefp  0.2
Vrefn_pin refn_pin 0 {vrefn}
Lrefn     refn_pin refn_l 2n
Rrefn     refn_l   vrefn  0.2

Xdecap_ref vrefp vrefn decap_ref
Xdecap_vdd vdd   0     decap_vdd

* --------------------------------------------------------------------------
* Input behind 50 ohm
* --------------------------------------------------------------------------
* The sides ramp by vstep in opposite directions while they track. Their
* capacitance is taken from the difference of the two currents, because any
* current that is still settling flows the same way on both.
Vinp srcp 0 PWL(0 {vcm - vstep/2} {tramp0} {vcm - vstep/2} {tramp1} {vcm + vstep/2})
Vinn srcn 0 PWL(0 {vcm + vstep/2} {tramp0} {vcm + vstep/2} {tramp1} {vcm - vstep/2})
Rinp srcp vinp 50
Rinn srcn vinn 50

* --------------------------------------------------------------------------
* Sampling phases, one hold to charge the boost capacitors, then track
* --------------------------------------------------------------------------
Vsmp_c  smp_src  0 PWL(0 0 {ttrack} 0 {ttrack + 100p} {vdd})
Vhold_c hold_src 0 PWL(0 0 1n 0 21n {vdd} {ttrack} {vdd} {ttrack + 100p} 0)
Rsmp_c  smp_src  smp_c  50
Rhold_c hold_src hold_c 50

Xsmpe_buf smpe    smp_c   vdd 0 sg13g2_buf_4
Xsmp_pre  smp_mid smp_c   vdd 0 sg13g2_buf_4
Xsmp_buf  smp     smp_mid vdd 0 sg13g2_buf_8
Xhold_buf hold    hold_c  vdd 0 sg13g2_buf_4
Cw_smpe   smpe    0 10f
Cw_smp    smp     0 15f
Cw_hold   hold    0 10f

* --------------------------------------------------------------------------
* Blocks on the input: bootstraps, DAC sides, coarse flash, fine comparator
* --------------------------------------------------------------------------
Xladder vrefp vrefn 0 vdd 0 t3 t5 t7 t9 t11 t12 t13 ladder
Xbias   0 0 vbp vdd 0 bias

Xboot_p vinp topp smp vdd 0 bootstrap
Xboot_n vinn topn smp vdd 0 bootstrap

Xdac_p topp bt1_p bt2_p bt3_p b16_p b8_p b4_p b2_p b1_p vrefp cdac
Xdac_n topn bt1_n bt2_n bt3_n b16_n b8_n b4_n b2_n b1_n vrefp cdac

* every bottom plate on vrefp, as in track
Xdrv_p 0 0 0 0 0 0 0 0 bt1_p bt2_p bt3_p b16_p b8_p b4_p b2_p b1_p vrefp vrefn 0 cdac_drv
Xdrv_n 0 0 0 0 0 0 0 0 bt1_n bt2_n bt3_n b16_n b8_n b4_n b2_n b1_n vrefp vrefn 0 cdac_drv

Xcoarse vinp vinn t3 t5 t7 t9 t11 t13 t12 smp smpe hold
+ cp0 cp1 cp2 cp3 cp4 cp5 cn0 cn1 cn2 cn3 cn4 cn5 vdd 0 coarse_th
Xsa0 cp0 cn0 0 sa_p0 sa_n0 vdd 0 strongarm
Xsa1 cp1 cn1 0 sa_p1 sa_n1 vdd 0 strongarm
Xsa2 cp2 cn2 0 sa_p2 sa_n2 vdd 0 strongarm
Xsa3 cp3 cn3 0 sa_p3 sa_n3 vdd 0 strongarm
Xsa4 cp4 cn4 0 sa_p4 sa_n4 vdd 0 strongarm
Xsa5 cp5 cn5 0 sa_p5 sa_n5 vdd 0 strongarm

Xfine topp topn 0 vbp fine_p fine_n vdd 0 finecmp

.control
set num_threads=1
set wr_singlescale
save vinp vinn topp topn i(vinp) i(vinn)
tran 10p 85n 0 20p
rusage all

* capacitance from the current over the middle of the ramp
let slope = vstep_v / (tramp1_s - tramp0_s)
meas tran ip_mean avg i(vinp) from=60n to=75n
meas tran in_mean avg i(vinn) from=60n to=75n
let cin_ff    = (in_mean - ip_mean) / (2 * slope) * 1e15
let common_ua = (in_mean + ip_mean) / 2 * 1e6
echo "cin_ff = $&cin_ff"
echo "settling_ua = $&common_ua"

* the top plates must follow the input
let lag = v(vinp) - v(topp)
meas tran lag_p find lag at=70n
let lag_p_mv = abs(lag_p) * 1e3
echo "track_lag_mv = $&lag_p_mv"
.endc
.end
