finecmp_offset: offset of one comparator by a servo loop, and 1 mV decisions
* ==========================================================================
* finecmp_offset.sp: fine comparator offset servo and 1 mV decisions
* ==========================================================================

.option method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Supply, bias and clock
* --------------------------------------------------------------------------
vsup  vdd   0     {vdd}
xbias 0     0     vbp   vdd 0 bias
vclk  clks  0     pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rclk  clks  clkin 50
xbuf  clk   clkin vdd 0 sg13g2_buf_2

* --------------------------------------------------------------------------
* Offset servo
* --------------------------------------------------------------------------
* Every evaluation moves the differential input by one step against the
* winning output, so it dithers about the threshold. The step starts at 4 mV
* (2.4 mV after the common-mode change) and decays with a 90 ns time constant,
* which leaves about 30 uV at the end of each 450 ns phase. Outside the
* servo phases the loop is frozen and 1 mV is added either way.
cacc  acc   0     1p
racc  acc   0     1t
bacc  0     acc   i = (time < 2e-9 ? 0 : time < 450e-9 ? 1.74e-6*exp(-time/90e-9) :
+                      (time > 530e-9 && time < 980e-9 ? 1.04e-6*exp(-(time - 530e-9)/90e-9) : 0))
+                     * (v(outn) - v(outp)) / {vdd}
vtest tst   0     pwl(0 0 450n 0 451n 1m 490n 1m 491n -1m 530n -1m 531n 0
+                     980n 0 981n 1m 1020n 1m 1021n -1m 1060n -1m)
vcm   cm    0     pwl(0 -0.02 529n -0.02 531n 0.30)
bsp   sp    0     v = v(cm) + (v(acc) + v(tst))/2
bsn   sn    0     v = v(cm) - (v(acc) + v(tst))/2

* --------------------------------------------------------------------------
* DAC top plates, 680 fF a side behind 50 ohm
* --------------------------------------------------------------------------
rp    sp    inp   50
rn    sn    inn   50
cp    inp   0     680f
cn    inn   0     680f

* --------------------------------------------------------------------------
* Comparator with its SR latch and 2 fF wire estimates
* --------------------------------------------------------------------------
xd    inp   inn   clk vbp outp outn vdd 0 finecmp
xnorp q     outp  qb  vdd 0 sg13g2_nor2_1
xnorn qb    outn  q   vdd 0 sg13g2_nor2_1
cwp   outp  0     2f
cwn   outn  0     2f

.control
set num_threads=1
save vdd clk acc outp outn
tran 20p 1.065u

meas tran vsupply avg v(vdd) from=0 to=1n
let half = vsupply/2
let failed = 0

* threshold as the mean of the dither over the last 70 ns of each phase
let offlo = -1e3
let offhi = -1e3
meas tran offlo avg v(acc) from=380n to=450n
meas tran offhi avg v(acc) from=910n to=980n
if offlo < -1 or offhi < -1
  let failed = failed + 1
end
let offlomv = offlo*1e3
let offhimv = offhi*1e3
let offchange = abs(offhimv - offlomv)

* 1 mV either side of the frozen threshold, eight evaluations each, sampled
* 2 ns after the clock edge, and both outputs low 0.8 ns into every reset
let right = 0
let resetbad = 0
let phase = 0
while phase < 2
  let k = 0
  while k < 16
    let ts = 452e-9 + phase*530e-9 + 2e-9 + k*5e-9
    let tr = ts + 2.8e-9
    let vp = -1
    let vn = -1
    let rp = -1
    let rn = -1
    meas tran vp find v(outp) at=$&ts
    meas tran vn find v(outn) at=$&ts
    meas tran rp find v(outp) at=$&tr
    meas tran rn find v(outn) at=$&tr
    if vp < -0.5 or vn < -0.5 or rp < -0.5 or rn < -0.5
      let failed = failed + 1
    end
    if k < 8
      let right = right + (vp gt half)*(vn lt half)
    else
      let right = right + (vn gt half)*(vp lt half)
    end
    let resetbad = resetbad + (rp gt 0.1*vsupply) + (rn gt 0.1*vsupply)
    let k = k + 1
  end
  let phase = phase + 1
end
let wrong = 32 - right

* decision time of the first +1 mV evaluation at 0.30 V
let tclk = -1
let twin = -1
let win = v(outp) + v(outn)
meas tran tclk when v(clk)=$&half rise=1 from=981n
meas tran twin when win=$&half rise=1 from=981n
if tclk < 0 or twin < 0
  let failed = failed + 1
end
let dhi = (twin - tclk)*1e9

echo "offset_lo_mv = $&offlomv"
echo "offset_hi_mv = $&offhimv"
echo "offset_change_mv = $&offchange"
echo "wrong_1mv = $&wrong"
echo "reset_bad = $&resetbad"
echo "decision_hi_ns = $&dhi"
echo "failed_meas = $&failed"
.endc
.end
