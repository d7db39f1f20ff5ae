finecmp: decision time, offset over common mode and input capacitance
* ==========================================================================
* finecmp.sp: fine comparator decision, offset and input capacitance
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
* DAC top plates, 680 fF a side behind 50 ohm
* --------------------------------------------------------------------------
.subckt plates sp sn inp inn
rp sp  inp 50
rn sn  inn 50
cp inp 0   680f
cn inn 0   680f
.ends plates

* --------------------------------------------------------------------------
* Loads: SR latch of sg13g2_nor2_1 and 2 fF wire estimate on every output
* --------------------------------------------------------------------------
.subckt srload outp outn vdd
xnorp q  outp qb vdd 0 sg13g2_nor2_1
xnorn qb outn q  vdd 0 sg13g2_nor2_1
cwp   outp 0 2f
cwn   outn 0 2f
.ends srload

* --------------------------------------------------------------------------
* Decision at +1 mV, common mode 0.15, -0.02 and 0.30 V
* --------------------------------------------------------------------------
* xd1 has a supply of its own for the clocked power
vsup1 vdd1 0 {vdd}
vp1 sp1 0 0.1505
vn1 sn1 0 0.1495
xt1 sp1 sn1 inp1 inn1 plates
xd1 inp1 inn1 clk vbp outp1 outn1 vdd1 0 finecmp
xl1 outp1 outn1 vdd srload

vp2 sp2 0 -0.0195
vn2 sn2 0 -0.0205
xt2 sp2 sn2 inp2 inn2 plates
xd2 inp2 inn2 clk vbp outp2 outn2 vdd 0 finecmp
xl2 outp2 outn2 vdd srload

vp3 sp3 0 0.3005
vn3 sn3 0 0.2995
xt3 sp3 sn3 inp3 inn3 plates
xd3 inp3 inn3 clk vbp outp3 outn3 vdd 0 finecmp
xl3 outp3 outn3 vdd srload

* --------------------------------------------------------------------------
* Offset: -12..12 mV ramps of 0.2 mV a cycle, at -0.02 V and then at 0.30 V
* --------------------------------------------------------------------------
vp4 sp4 0 pwl(0 -0.026 600n -0.014 602n 0.294 1.2u 0.306)
vn4 sn4 0 pwl(0 -0.014 600n -0.026 602n 0.306 1.2u 0.294)
xt4 sp4 sn4 inp4 inn4 plates
xd4 inp4 inn4 clk vbp outp4 outn4 vdd 0 finecmp
xl4 outp4 outn4 vdd srload

* --------------------------------------------------------------------------
* Input capacitance at 0.15 V, in reset and decided
* --------------------------------------------------------------------------
vcr   cr    0     dc 0.15 ac 0
vcr2  cr2   0     0.15
vclo  clo   0     0
xd5   cr    cr2   clo vbp op5 on5 vdd 0 finecmp
vce   ce    0     dc 0.15 ac 0
vce2  ce2   0     0.149
xd6   ce    ce2   vdd vbp op6 on6 vdd 0 finecmp

.control
set num_threads=1

* input capacitance from the AC current into inp
op
ac lin 1 10meg 10meg
alter vcr ac = 1
alter vce ac = 1
ac lin 1 10meg 10meg
let cin_reset = abs(imag(i(vcr)))/(2*pi*10e6)*1e15
let cin_eval = abs(imag(i(vce)))/(2*pi*10e6)*1e15
echo "cin_reset_ff = $&cin_reset"
echo "cin_eval_ff = $&cin_eval"

save vdd clk outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 i(vsup1)
tran 20p 1.2u

meas tran vsupply avg v(vdd) from=0 to=1n
let half = vsupply/2
let failed = 0

* decision on the second evaluation, by whichever output wins
let tclk = -1
let t1 = -1
let t2 = -1
let t3 = -1
let win1 = v(outp1) + v(outn1)
let win2 = v(outp2) + v(outn2)
let win3 = v(outp3) + v(outn3)
meas tran tclk when v(clk)=$&half rise=2
meas tran t1 when win1=$&half rise=2
meas tran t2 when win2=$&half rise=2
meas tran t3 when win3=$&half rise=2
if tclk < 0 or t1 < 0 or t2 < 0 or t3 < 0
  let failed = failed + 1
end
let dmid = (t1 - tclk)*1e9
let dlo = (t2 - tclk)*1e9
let dhi = (t3 - tclk)*1e9
meas tran lose1 max v(outn1) from=1n to=1.2u
meas tran lose2 max v(outn2) from=1n to=1.2u
meas tran lose3 max v(outn3) from=1n to=1.2u
let wrong = (lose1 gt half) + (lose2 gt half) + (lose3 gt half)

* offset where outp4 first wins on each ramp, less half a step
let ta = -1
let tb = -1
meas tran ta when v(outp4)=$&half rise=1 from=10n
meas tran tb when v(outp4)=$&half rise=1 from=610n
if ta < 0 or tb < 0
  let failed = failed + 1
end

* an offset below the ramp shows as outp4 winning from the first evaluation
let sa = -1
let sb = -1
meas tran sa find v(outp4) at=4n
meas tran sb find v(outp4) at=608.5n
if sa < -0.5 or sb < -0.5 or sa gt half or sb gt half
  let failed = failed + 1
end
let offlo = (-12e-3 + 24e-3*ta/600e-9 - 0.1e-3)*1e3
let offhi = (-12e-3 + 24e-3*(tb - 602e-9)/598e-9 - 0.1e-3)*1e3
let offchange = abs(offhi - offlo)

* tail, pre-bias and latch of xd1, clocked every period at 200 MHz
meas tran isup1 avg i(vsup1) from=52n to=102n
let power = -isup1*vsupply*1e6

echo "power_clocked_uw = $&power"
echo "decision_ns = $&dmid"
echo "decision_lo_ns = $&dlo"
echo "decision_hi_ns = $&dhi"
echo "wrong_decisions = $&wrong"
echo "offset_lo_mv = $&offlo"
echo "offset_hi_mv = $&offhi"
echo "offset_change_mv = $&offchange"
echo "failed_meas = $&failed"
.endc
.end
