trips_finecmp: fine comparator trip points at three common modes by search
* ==========================================================================
* trips_finecmp.sp: fine comparator trip points for the model
* ==========================================================================

* --------------------------------------------------------------------------
* Supply, bias and clock
* --------------------------------------------------------------------------
vsup  vdd   0     {vdd}
xbias 0     0     vbp   vdd 0 bias
vclk  clks  0     pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rclk  clks  clkin 50

* --------------------------------------------------------------------------
* Search steps and common mode
* --------------------------------------------------------------------------
* Decisions 1..10 at the rising edges from 7 ns search at 0.30 V, 11..20 at
* 0.14 V and 21..30 at -0.02 V. After each decision the input moves by the
* step in a 1 ns window in reset, which starts 0.4 ns after the falling edge.
* The step is 12.8 mV at the first decision of each common mode and halves
* at every decision, so the search spans +-25.5 mV and ends within 25 uV of
* the trip point. The edge at 2 ns is not used.
vgate gate  0     pulse(0 1 9.9n 50p 50p 0.95n 5n)
vph   ph    0     pwl(0 0 56.1n 0 56.2n 1 106.1n 1 106.2n 2)
bstep step  0     v = v(gate) * 12.8m * pow(0.5, floor((time - 7n) / 5n) - 10 * floor(v(ph) + 0.5))
bcm   cm    0     v = 0.30 - 0.16 * v(ph)

* --------------------------------------------------------------------------
* One fine comparator with its own search
* --------------------------------------------------------------------------
* One integrator per common mode holds the differential input (V). The
* current only flows in the step windows, while the SR latch holds the
* decision, and moves the input against it.
.subckt fine_search clkin vbp cm ph step vdd
ca0   a0    0     1p
ra0   a0    0     1t
ba0   0     a0    i = 1p * v(step) / 1n * (v(q) > {vdd / 2} ? -1 : 1) * max(0, 1 - abs(v(ph)))
ca1   a1    0     1p
ra1   a1    0     1t
ba1   0     a1    i = 1p * v(step) / 1n * (v(q) > {vdd / 2} ? -1 : 1) * max(0, 1 - abs(v(ph) - 1))
ca2   a2    0     1p
ra2   a2    0     1t
ba2   0     a2    i = 1p * v(step) / 1n * (v(q) > {vdd / 2} ? -1 : 1) * max(0, 1 - abs(v(ph) - 2))
bsp   sp    0     v = v(cm) + (v(a0) * max(0, 1 - abs(v(ph))) + v(a1) * max(0, 1 - abs(v(ph) - 1))
+                     + v(a2) * max(0, 1 - abs(v(ph) - 2))) / 2
bsn   sn    0     v = v(cm) - (v(a0) * max(0, 1 - abs(v(ph))) + v(a1) * max(0, 1 - abs(v(ph) - 1))
+                     + v(a2) * max(0, 1 - abs(v(ph) - 2))) / 2

* DAC top plates behind 50 ohm
rp    sp    inp   50
rn    sn    inn   50
cp    inp   0     700f
cn    inn   0     700f

* comparator, its own clock buffer and SR latch
xclk  clk   clkin vdd 0 sg13g2_buf_4
xdut  inp   inn   clk   vbp   outp  outn  vdd 0 finecmp
xset  q     outn  qb    vdd 0 sg13g2_nor2_1
xrst  qb    outp  q     vdd 0 sg13g2_nor2_1
.ends fine_search

* --------------------------------------------------------------------------
* Twenty instances
* --------------------------------------------------------------------------
* Every instance is written out, so that each gets its own mismatch draw.
xf0   clkin vbp   cm    ph    step  vdd   fine_search
xf1   clkin vbp   cm    ph    step  vdd   fine_search
xf2   clkin vbp   cm    ph    step  vdd   fine_search
xf3   clkin vbp   cm    ph    step  vdd   fine_search
xf4   clkin vbp   cm    ph    step  vdd   fine_search
xf5   clkin vbp   cm    ph    step  vdd   fine_search
xf6   clkin vbp   cm    ph    step  vdd   fine_search
xf7   clkin vbp   cm    ph    step  vdd   fine_search
xf8   clkin vbp   cm    ph    step  vdd   fine_search
xf9   clkin vbp   cm    ph    step  vdd   fine_search
xf10  clkin vbp   cm    ph    step  vdd   fine_search
xf11  clkin vbp   cm    ph    step  vdd   fine_search
xf12  clkin vbp   cm    ph    step  vdd   fine_search
xf13  clkin vbp   cm    ph    step  vdd   fine_search
xf14  clkin vbp   cm    ph    step  vdd   fine_search
xf15  clkin vbp   cm    ph    step  vdd   fine_search
xf16  clkin vbp   cm    ph    step  vdd   fine_search
xf17  clkin vbp   cm    ph    step  vdd   fine_search
xf18  clkin vbp   cm    ph    step  vdd   fine_search
xf19  clkin vbp   cm    ph    step  vdd   fine_search

.control
set num_threads=1
save cm
let k = 0
while k < 20
  set kk = "$&k"
  save xf{$kk}.a0 xf{$kk}.a1 xf{$kk}.a2
  let k = k + 1
end
tran 100p 156.2n

* common modes of the three searches
meas tran cm0 find v(cm) at=55n
meas tran cm1 find v(cm) at=105n
meas tran cm2 find v(cm) at=155n

* trip point of each instance at each common mode
let k = 0
while k < 20
  set kk = "$&k"
  set node = xf{$kk}.a0
  meas tran fine{$kk}_0 find v($node) at=156n
  set node = xf{$kk}.a1
  meas tran fine{$kk}_1 find v($node) at=156n
  set node = xf{$kk}.a2
  meas tran fine{$kk}_2 find v($node) at=156n
  let k = k + 1
end
rusage all
.endc
.end
