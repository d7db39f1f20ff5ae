arrival: comparator decisions at the controller after the falling clock edge
* ==========================================================================
* arrival.sp: decision arrival window at the controller inputs
* ==========================================================================

.option method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Supply, bias and enables
* --------------------------------------------------------------------------
vsup  vdd   0     {vdd}
xbias 0     0     vbp   vdd 0 bias

* The enables rise with the first clock edge, so that the operating point
* has every comparator in reset as the controller holds them. The fine
* comparator's latch gates float while it decides, and an operating point
* taken mid-decision leaves their pre-bias off by a few hundred millivolts.
ven   en    0     pwl(0 0 1.9n 0 2n {vdd})

* --------------------------------------------------------------------------
* Clock tree as in the top level
* --------------------------------------------------------------------------
vclk     clk_src  0        pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rclk     clk_src  clk      50
xclk_in  clk_mid  clk      vdd 0 sg13g2_buf_2
xclk     clk_buf  clk_mid  vdd 0 sg13g2_buf_8
cw_clk   clk_buf  0        15f
* wire estimate for the controller's clock port and its first tree buffer
cw_ctrl  clk_buf  0        5f

xcoarse_gate coarse_mid clk_buf en vdd 0 sg13g2_nor2b_1
xcoarse_buf  coarse_clk coarse_mid vdd 0 sg13g2_buf_8
xfine_gate   fine_mid   clk_buf en vdd 0 sg13g2_nor2b_1
xfine_buf    fine_clk   fine_mid   vdd 0 sg13g2_buf_4
cw_coarse    coarse_clk 0          15f
cw_fine      fine_clk   0          5f

* --------------------------------------------------------------------------
* Held inputs
* --------------------------------------------------------------------------
* Each input is sampled onto its capacitor while the comparators reset and
* floats while they decide, as the coarse top plates and the DAC do, so that
* kickback acts as it does in the converter. The bench switch opens 0.3 ns
* before the falling edge of the source clock.
.model hold_sw sw vt=0.5 vh=0.1 ron=50 roff=1e12
vtrack track 0 pulse(0 1 2.5n 10p 10p 1.7n 5n)

.subckt held sp sn inp inn track cin=40f
s1 sp  inp track 0 hold_sw
s2 sn  inn track 0 hold_sw
cp inp 0   {cin}
cn inn 0   {cin}
.ends held

* Cycle j decides at the falling edge near 4.55 + 5 j ns. Two warm-up cycles
* of +200, -200 mV are followed by three groups of +s, -s, +200, -200 mV, so
* every latch toggles on every cycle. Inputs step at 2.3 + 5 j ns.
.param vcm = 0.75
.param dsmall  = 2m
.param dlarge  = 200m
vcp cps 0 pwl(0 {vcm+dlarge/2}
+ 7.3n {vcm+dlarge/2} 7.35n {vcm-dlarge/2}
+ 12.3n {vcm-dlarge/2} 12.35n {vcm+dsmall/2} 17.3n {vcm+dsmall/2} 17.35n {vcm-dsmall/2}
+ 22.3n {vcm-dsmall/2} 22.35n {vcm+dlarge/2} 27.3n {vcm+dlarge/2} 27.35n {vcm-dlarge/2}
+ 32.3n {vcm-dlarge/2} 32.35n {vcm+dsmall/2} 37.3n {vcm+dsmall/2} 37.35n {vcm-dsmall/2}
+ 42.3n {vcm-dsmall/2} 42.35n {vcm+dlarge/2} 47.3n {vcm+dlarge/2} 47.35n {vcm-dlarge/2}
+ 52.3n {vcm-dlarge/2} 52.35n {vcm+dsmall/2} 57.3n {vcm+dsmall/2} 57.35n {vcm-dsmall/2}
+ 62.3n {vcm-dsmall/2} 62.35n {vcm+dlarge/2} 67.3n {vcm+dlarge/2} 67.35n {vcm-dlarge/2})
vcn cns 0 pwl(0 {vcm-dlarge/2}
+ 7.3n {vcm-dlarge/2} 7.35n {vcm+dlarge/2}
+ 12.3n {vcm+dlarge/2} 12.35n {vcm-dsmall/2} 17.3n {vcm-dsmall/2} 17.35n {vcm+dsmall/2}
+ 22.3n {vcm+dsmall/2} 22.35n {vcm-dlarge/2} 27.3n {vcm-dlarge/2} 27.35n {vcm+dlarge/2}
+ 32.3n {vcm+dlarge/2} 32.35n {vcm-dsmall/2} 37.3n {vcm-dsmall/2} 37.35n {vcm+dsmall/2}
+ 42.3n {vcm+dsmall/2} 42.35n {vcm-dlarge/2} 47.3n {vcm-dlarge/2} 47.35n {vcm+dlarge/2}
+ 52.3n {vcm+dlarge/2} 52.35n {vcm-dsmall/2} 57.3n {vcm-dsmall/2} 57.35n {vcm+dsmall/2}
+ 62.3n {vcm+dsmall/2} 62.35n {vcm-dlarge/2} 67.3n {vcm-dlarge/2} 67.35n {vcm+dlarge/2})

* The fine groups sit at common modes of 0.30, 0.15 and -0.02 V.
.param dfine  = 1m
vfp fps 0 pwl(0 {0.30+dlarge/2}
+ 7.3n {0.30+dlarge/2} 7.35n {0.30-dlarge/2}
+ 12.3n {0.30-dlarge/2} 12.35n {0.30+dfine/2} 17.3n {0.30+dfine/2} 17.35n {0.30-dfine/2}
+ 22.3n {0.30-dfine/2} 22.35n {0.30+dlarge/2} 27.3n {0.30+dlarge/2} 27.35n {0.30-dlarge/2}
+ 32.3n {0.30-dlarge/2} 32.35n {0.15+dfine/2} 37.3n {0.15+dfine/2} 37.35n {0.15-dfine/2}
+ 42.3n {0.15-dfine/2} 42.35n {0.15+dlarge/2} 47.3n {0.15+dlarge/2} 47.35n {0.15-dlarge/2}
+ 52.3n {0.15-dlarge/2} 52.35n {-0.02+dfine/2} 57.3n {-0.02+dfine/2} 57.35n {-0.02-dfine/2}
+ 62.3n {-0.02-dfine/2} 62.35n {-0.02+dlarge/2} 67.3n {-0.02+dlarge/2} 67.35n {-0.02-dlarge/2})
vfn fns 0 pwl(0 {0.30-dlarge/2}
+ 7.3n {0.30-dlarge/2} 7.35n {0.30+dlarge/2}
+ 12.3n {0.30+dlarge/2} 12.35n {0.30-dfine/2} 17.3n {0.30-dfine/2} 17.35n {0.30+dfine/2}
+ 22.3n {0.30+dfine/2} 22.35n {0.30-dlarge/2} 27.3n {0.30-dlarge/2} 27.35n {0.30+dlarge/2}
+ 32.3n {0.30+dlarge/2} 32.35n {0.15-dfine/2} 37.3n {0.15-dfine/2} 37.35n {0.15+dfine/2}
+ 42.3n {0.15+dfine/2} 42.35n {0.15-dlarge/2} 47.3n {0.15-dlarge/2} 47.35n {0.15+dlarge/2}
+ 52.3n {0.15+dlarge/2} 52.35n {-0.02-dfine/2} 57.3n {-0.02-dfine/2} 57.35n {-0.02+dfine/2}
+ 62.3n {-0.02+dfine/2} 62.35n {-0.02-dlarge/2} 67.3n {-0.02-dlarge/2} 67.35n {-0.02+dlarge/2})

rcp cps cp_src 50
rcn cns cn_src 50
rfp fps fp_src 50
rfn fns fn_src 50

* --------------------------------------------------------------------------
* Coarse comparators and their latches
* --------------------------------------------------------------------------
.subckt coarse_slice src_p src_n track clk th vdd
xin   src_p src_n inp inn track held cin=40f
xsa   inp inn clk sa_p sa_n vdd 0 strongarm
cwp   sa_p  0 2f
cwn   sa_n  0 2f
xset  th   sa_n th_b vdd 0 sg13g2_nor2_1
xrst  th_b sa_p th   vdd 0 sg13g2_nor2_1
* controller input buffer and a wire estimate
xload th_in th vdd 0 sg13g2_buf_4
cw    th    0 5f
.ends coarse_slice

xth0 cp_src cn_src track coarse_clk th0 vdd coarse_slice
xth1 cp_src cn_src track coarse_clk th1 vdd coarse_slice
xth2 cp_src cn_src track coarse_clk th2 vdd coarse_slice
xth3 cp_src cn_src track coarse_clk th3 vdd coarse_slice
xth4 cp_src cn_src track coarse_clk th4 vdd coarse_slice
xth5 cp_src cn_src track coarse_clk th5 vdd coarse_slice

* --------------------------------------------------------------------------
* Fine comparator and its latch
* --------------------------------------------------------------------------
xtop      fp_src fn_src topp topn track held cin=680f
xfine     topp topn fine_clk vbp fine_p fine_n vdd 0 finecmp
cw_fp     fine_p 0 2f
cw_fn     fine_n 0 2f
xfine_set fine   fine_n fine_b vdd 0 sg13g2_nor2_1
xfine_rst fine_b fine_p fine   vdd 0 sg13g2_nor2_1
xfine_ld  fine_in fine vdd 0 sg13g2_buf_4
cw_fine_o fine   0 5f

.control
set num_threads=1
save clk_buf vbp vdd th0 th1 th2 th3 th4 th5 fine
tran 10p 74n

meas tran vsupply avg v(vdd) from=0 to=1n
let half = vsupply/2
let failed = 0
let wrong = 0
let coarse_min = 1
let coarse_max = 0
let fine_min = 1
let fine_max = 0

* cycles 2..13: the falling edge, then every latch output after it
let j = 2
while j < 14
  let tf = -1
  let edge = j + 1
  meas tran tf when v(clk_buf)=$&half fall=$&edge
  if tf < 0
    let failed = failed + 1
  end
  let phase = j - 2 - 4*floor((j - 2)/4)
  let large = phase gt 1
  let positive = (phase eq 0) or (phase eq 2)
  let tsettle = tf + 2.3e-9

  * th0..th5 are outputs 0..5, fine is output 6
  let k = 0
  foreach out th0 th1 th2 th3 th4 th5 fine
    let tq = -1
    meas tran tq when v($out)=$&half cross=1 td=$&tf
    let delay = (tq - tf)*1e9
    if tq < 0 or delay > 2.3
      let failed = failed + 1
    end
    let vq = -1
    meas tran vq find v($out) at=$&tsettle
    if (vq gt half) ne positive
      let wrong = wrong + 1
    end

    if k eq 6
      if large and delay < fine_min
        let fine_min = delay
      end
      if not large and delay > fine_max
        let fine_max = delay
      end
    else
      if large and delay < coarse_min
        let coarse_min = delay
      end
      if not large and delay > coarse_max
        let coarse_max = delay
      end
    end
    let k = k + 1
  end
  let j = j + 1
end

meas tran vbias avg v(vbp) from=10n to=70n
let vbp_drop = vsupply - vbias

echo "coarse_arrival_min_ns = $&coarse_min"
echo "coarse_arrival_max_ns = $&coarse_max"
echo "fine_arrival_min_ns = $&fine_min"
echo "fine_arrival_max_ns = $&fine_max"
echo "vbp_drop_v = $&vbp_drop"
echo "wrong_decisions = $&wrong"
echo "failed_meas = $&failed"
.endc
.end
