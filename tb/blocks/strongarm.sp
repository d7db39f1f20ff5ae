strongarm: decision time, offset and kickback
* ==========================================================================
* strongarm.sp: coarse comparator decision, offset and kickback
* ==========================================================================

.option method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Supply and clock
* --------------------------------------------------------------------------
vsup  vdd   0     {vdd}
vclk  clks  0     pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rclk  clks  clkin 50
xbuf  clk   clkin vdd 0 sg13g2_buf_2

* --------------------------------------------------------------------------
* Decision at +2 mV and -2 mV, driven inputs
* --------------------------------------------------------------------------
vp1   sp1   0     0.751
vn1   sn1   0     0.749
rp1   sp1   inp1  50
rn1   sn1   inn1  50
cp1   inp1  0     40f
cn1   inn1  0     40f
xdut1 inp1  inn1  clk outp1 outn1 vdd 0 strongarm

vp2   sp2   0     0.749
vn2   sn2   0     0.751
rp2   sp2   inp2  50
rn2   sn2   inn2  50
cp2   inp2  0     40f
cn2   inn2  0     40f
xdut2 inp2  inn2  clk outp2 outn2 vdd 0 strongarm

* --------------------------------------------------------------------------
* Offset from a slow ramp of -20..20 mV, 0.4 mV a cycle
* --------------------------------------------------------------------------
vp3   sp3   0     pwl(0 0.74 500n 0.76)
vn3   sn3   0     pwl(0 0.76 500n 0.74)
rp3   sp3   inp3  50
rn3   sn3   inn3  50
cp3   inp3  0     40f
cn3   inn3  0     40f
xdut3 inp3  inn3  clk outp3 outn3 vdd 0 strongarm

* --------------------------------------------------------------------------
* Kickback onto held sampling capacitors, +2 mV
* --------------------------------------------------------------------------
* The 1 Gohm resistors only give the held nodes a DC path.
vp4   sp4   0     0.751
vn4   sn4   0     0.749
rp4   sp4   inp4  1g
rn4   sn4   inn4  1g
cp4   inp4  0     40f
cn4   inn4  0     40f
xdut4 inp4  inn4  clk outp4 outn4 vdd 0 strongarm

* --------------------------------------------------------------------------
* Loads: SR latch of sg13g2_nor2_1 and 2 fF wire estimate on every output
* --------------------------------------------------------------------------
.subckt srload outp outn vdd
xnorp q  outp qb vdd 0 sg13g2_nor2_1
xnorn qb outn q  vdd 0 sg13g2_nor2_1
cwp   outp 0 2f
cwn   outn 0 2f
.ends srload
xl1 outp1 outn1 vdd srload
xl2 outp2 outn2 vdd srload
xl3 outp3 outn3 vdd srload
xl4 outp4 outn4 vdd srload

.control
set num_threads=1
save vdd clk outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 inp4 inn4
tran 20p 505n

meas tran vsupply avg v(vdd) from=0 to=1n
let half = vsupply/2
let failed = 0

* decision on the second evaluation, by whichever output wins
let tclk = -1
let tp = -1
let tn = -1
let win1 = v(outp1) + v(outn1)
let win2 = v(outp2) + v(outn2)
meas tran tclk when v(clk)=$&half rise=2
meas tran tp   when win1=$&half rise=2
meas tran tn   when win2=$&half rise=2
if tclk < 0 or tp < 0 or tn < 0
  let failed = failed + 1
end
let dpos = (tp - tclk)*1e9
let dneg = (tn - tclk)*1e9

* outputs that should lose (with mismatch, an offset above 2 mV turns them over)
meas tran lose1 max v(outn1) from=1n to=505n
meas tran lose2 max v(outp2) from=1n to=505n
let wrong = (lose1 gt half) + (lose2 gt half)

* offset where outp3 first wins
let tflip = -1
meas tran tflip when v(outp3)=$&half rise=1
if tflip < 0
  let failed = failed + 1
end
let offset = (-20e-3 + 40e-3*tflip/500e-9)*1e3

* kickback in the second evaluation, up to the decision and after it
let tk = -1
let win4 = v(outp4) + v(outn4)
meas tran tk when win4=$&half rise=2
if tk < 0
  let failed = failed + 1
end
let kd = abs(v(inp4) - v(inn4) - 2e-3)
let kc = (v(inp4) + v(inn4))/2 - 0.75
meas tran kdmax max kd from=7n to=$&tk
meas tran kcmin min kc from=7n to=$&tk
meas tran kamax max kd from=7n to=9.5n
let kdiff = kdmax*1e3
let kcm = abs(kcmin)*1e3
let kafter = kamax*1e3

echo "decision_ns = $&dpos"
echo "decision_neg_ns = $&dneg"
echo "wrong_decisions = $&wrong"
echo "offset_mv = $&offset"
echo "kick_diff_mv = $&kdiff"
echo "kick_cm_mv = $&kcm"
echo "kick_after_mv = $&kafter"
echo "failed_meas = $&failed"
.endc
.end
