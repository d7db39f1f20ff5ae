finecmp_search: fine comparator offset at both common modes, eight draws a run
* ==========================================================================
* finecmp_search.sp: fine comparator offset search at 0.30 and -0.02 V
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
* Search steps and common mode
* --------------------------------------------------------------------------
* Evaluations 1..11 search at 0.30 V and 13..23 at -0.02 V. After
* evaluation n of a search the input moves by 16 mV / 2^(n-1) against the
* decision, so the last input lies within 20 uV of the threshold.
vstephi stephi 0 pwl(0 0
+   9.85n 0   9.90n 16m  10.90n 16m  10.95n 0
+  14.85n 0  14.90n 8m  15.90n 8m  15.95n 0
+  19.85n 0  19.90n 4m  20.90n 4m  20.95n 0
+  24.85n 0  24.90n 2m  25.90n 2m  25.95n 0
+  29.85n 0  29.90n 1m  30.90n 1m  30.95n 0
+  34.85n 0  34.90n 0.5m  35.90n 0.5m  35.95n 0
+  39.85n 0  39.90n 0.25m  40.90n 0.25m  40.95n 0
+  44.85n 0  44.90n 0.125m  45.90n 0.125m  45.95n 0
+  49.85n 0  49.90n 0.0625m  50.90n 0.0625m  50.95n 0
+  54.85n 0  54.90n 0.03125m  55.90n 0.03125m  55.95n 0
+  59.85n 0  59.90n 0.015625m  60.90n 0.015625m  60.95n 0)
vsteplo steplo 0 pwl(0 0
+  69.85n 0  69.90n 16m  70.90n 16m  70.95n 0
+  74.85n 0  74.90n 8m  75.90n 8m  75.95n 0
+  79.85n 0  79.90n 4m  80.90n 4m  80.95n 0
+  84.85n 0  84.90n 2m  85.90n 2m  85.95n 0
+  89.85n 0  89.90n 1m  90.90n 1m  90.95n 0
+  94.85n 0  94.90n 0.5m  95.90n 0.5m  95.95n 0
+  99.85n 0  99.90n 0.25m 100.90n 0.25m 100.95n 0
+ 104.85n 0 104.90n 0.125m 105.90n 0.125m 105.95n 0
+ 109.85n 0 109.90n 0.0625m 110.90n 0.0625m 110.95n 0
+ 114.85n 0 114.90n 0.03125m 115.90n 0.03125m 115.95n 0
+ 119.85n 0 119.90n 0.015625m 120.90n 0.015625m 120.95n 0)
vcm   cm    0     pwl(0 0.30 62n 0.30 62.5n -0.02)
vph   ph    0     pwl(0 0 62n 0 62.5n 1)

* --------------------------------------------------------------------------
* One comparator with its own search
* --------------------------------------------------------------------------
.subckt search stephi steplo cm ph clk vbp vdd
cahi  ahi   0     1p
rahi  ahi   0     1t
bahi  0     ahi   i = 1p*v(stephi)/1n*(v(q) > {vdd/2} ? -1 : 1)
calo  alo   0     1p
ralo  alo   0     1t
balo  0     alo   i = 1p*v(steplo)/1n*(v(q) > {vdd/2} ? -1 : 1)
bp    inp   0     v = v(cm) + (v(ph) > 0.5 ? v(alo) : v(ahi))/2
bn    inn   0     v = v(cm) - (v(ph) > 0.5 ? v(alo) : v(ahi))/2
cp    inp   0     10f
cn    inn   0     10f
xdut  inp   inn   clk vbp outp outn vdd 0 finecmp
xset  q     outn  qb  vdd 0 sg13g2_nor2_1
xrst  qb    outp  q   vdd 0 sg13g2_nor2_1
.ends search

* every instance gets its own mismatch draw
xs0   stephi steplo cm ph clk vbp vdd search
xs1   stephi steplo cm ph clk vbp vdd search
xs2   stephi steplo cm ph clk vbp vdd search
xs3   stephi steplo cm ph clk vbp vdd search
xs4   stephi steplo cm ph clk vbp vdd search
xs5   stephi steplo cm ph clk vbp vdd search
xs6   stephi steplo cm ph clk vbp vdd search
xs7   stephi steplo cm ph clk vbp vdd search

.control
set num_threads=1
save xs0.ahi xs0.alo xs1.ahi xs1.alo xs2.ahi xs2.alo xs3.ahi xs3.alo xs4.ahi xs4.alo xs5.ahi xs5.alo xs6.ahi xs6.alo xs7.ahi xs7.alo
tran 20p 123n

meas tran hi0 find v(xs0.ahi) at=61.5n
meas tran lo0 find v(xs0.alo) at=122n
meas tran hi1 find v(xs1.ahi) at=61.5n
meas tran lo1 find v(xs1.alo) at=122n
meas tran hi2 find v(xs2.ahi) at=61.5n
meas tran lo2 find v(xs2.alo) at=122n
meas tran hi3 find v(xs3.ahi) at=61.5n
meas tran lo3 find v(xs3.alo) at=122n
meas tran hi4 find v(xs4.ahi) at=61.5n
meas tran lo4 find v(xs4.alo) at=122n
meas tran hi5 find v(xs5.ahi) at=61.5n
meas tran lo5 find v(xs5.alo) at=122n
meas tran hi6 find v(xs6.ahi) at=61.5n
meas tran lo6 find v(xs6.alo) at=122n
meas tran hi7 find v(xs7.ahi) at=61.5n
meas tran lo7 find v(xs7.alo) at=122n

let offhi = hi0*1e3
let offlo = lo0*1e3
let change = offhi - offlo
echo "offset_hi0_mv = $&offhi"
echo "offset_lo0_mv = $&offlo"
echo "offset_change0_mv = $&change"
let offhi = hi1*1e3
let offlo = lo1*1e3
let change = offhi - offlo
echo "offset_hi1_mv = $&offhi"
echo "offset_lo1_mv = $&offlo"
echo "offset_change1_mv = $&change"
let offhi = hi2*1e3
let offlo = lo2*1e3
let change = offhi - offlo
echo "offset_hi2_mv = $&offhi"
echo "offset_lo2_mv = $&offlo"
echo "offset_change2_mv = $&change"
let offhi = hi3*1e3
let offlo = lo3*1e3
let change = offhi - offlo
echo "offset_hi3_mv = $&offhi"
echo "offset_lo3_mv = $&offlo"
echo "offset_change3_mv = $&change"
let offhi = hi4*1e3
let offlo = lo4*1e3
let change = offhi - offlo
echo "offset_hi4_mv = $&offhi"
echo "offset_lo4_mv = $&offlo"
echo "offset_change4_mv = $&change"
let offhi = hi5*1e3
let offlo = lo5*1e3
let change = offhi - offlo
echo "offset_hi5_mv = $&offhi"
echo "offset_lo5_mv = $&offlo"
echo "offset_change5_mv = $&change"
let offhi = hi6*1e3
let offlo = lo6*1e3
let change = offhi - offlo
echo "offset_hi6_mv = $&offhi"
echo "offset_lo6_mv = $&offlo"
echo "offset_change6_mv = $&change"
let offhi = hi7*1e3
let offlo = lo7*1e3
let change = offhi - offlo
echo "offset_hi7_mv = $&offhi"
echo "offset_lo7_mv = $&offlo"
echo "offset_change7_mv = $&change"
.endc
.end
