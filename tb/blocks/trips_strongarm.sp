trips_strongarm: StrongARM trip points at vcmc by search
* ==========================================================================
* trips_strongarm.sp: StrongARM trip points for the model
* ==========================================================================

* --------------------------------------------------------------------------
* Supply and clock
* --------------------------------------------------------------------------
vsup  vdd   0     {vdd}
vclk  clks  0     pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rclk  clks  clkin 50

* --------------------------------------------------------------------------
* Search steps
* --------------------------------------------------------------------------
* Decisions 1..10 at the rising edges from 7 ns. After each decision the
* input moves by the step in a 1 ns window in reset, which starts 0.4 ns
* after the falling edge. The step is 12.8 mV at the first decision and
* halves at every decision, so the search spans +-25.5 mV and ends within
* 25 uV of the trip point. The edge at 2 ns is not used.
vgate gate  0     pulse(0 1 9.9n 50p 50p 0.95n 5n)
bstep step  0     v = v(gate) * 12.8m * pow(0.5, floor((time - 7n) / 5n))

* --------------------------------------------------------------------------
* One StrongARM with its own search
* --------------------------------------------------------------------------
* The integrator holds the differential input (V). Its current only flows in
* the step windows, while the SR latch holds the decision, and moves the
* input against it.
.subckt strongarm_search clk step vdd
ca    a     0     1p
ra    a     0     1t
ba    0     a     i = 1p * v(step) / 1n * (v(q) > {vdd / 2} ? -1 : 1)
bsp   sp    0     v = 0.75 + v(a) / 2
bsn   sn    0     v = 0.75 - v(a) / 2

* coarse_th output at vcmc, 40 fF behind 50 ohm
rp    sp    inp   50
rn    sn    inn   50
cp    inp   0     40f
cn    inn   0     40f

* comparator and SR latch
xdut  inp   inn   clk   outp  outn  vdd 0 strongarm
xset  q     outn  qb    vdd 0 sg13g2_nor2_1
xrst  qb    outp  q     vdd 0 sg13g2_nor2_1
.ends strongarm_search

* --------------------------------------------------------------------------
* Twenty-four instances, six on each clock buffer
* --------------------------------------------------------------------------
* Every instance is written out, so that each gets its own mismatch draw.
xbuf0 clk0  clkin vdd 0 sg13g2_buf_8
xs0   clk0  step  vdd   strongarm_search
xs1   clk0  step  vdd   strongarm_search
xs2   clk0  step  vdd   strongarm_search
xs3   clk0  step  vdd   strongarm_search
xs4   clk0  step  vdd   strongarm_search
xs5   clk0  step  vdd   strongarm_search

xbuf1 clk1  clkin vdd 0 sg13g2_buf_8
xs6   clk1  step  vdd   strongarm_search
xs7   clk1  step  vdd   strongarm_search
xs8   clk1  step  vdd   strongarm_search
xs9   clk1  step  vdd   strongarm_search
xs10  clk1  step  vdd   strongarm_search
xs11  clk1  step  vdd   strongarm_search

xbuf2 clk2  clkin vdd 0 sg13g2_buf_8
xs12  clk2  step  vdd   strongarm_search
xs13  clk2  step  vdd   strongarm_search
xs14  clk2  step  vdd   strongarm_search
xs15  clk2  step  vdd   strongarm_search
xs16  clk2  step  vdd   strongarm_search
xs17  clk2  step  vdd   strongarm_search

xbuf3 clk3  clkin vdd 0 sg13g2_buf_8
xs18  clk3  step  vdd   strongarm_search
xs19  clk3  step  vdd   strongarm_search
xs20  clk3  step  vdd   strongarm_search
xs21  clk3  step  vdd   strongarm_search
xs22  clk3  step  vdd   strongarm_search
xs23  clk3  step  vdd   strongarm_search

.control
set num_threads=1
let k = 0
while k < 24
  set kk = "$&k"
  save xs{$kk}.a
  let k = k + 1
end
tran 100p 56.2n

* trip point of each instance
let k = 0
while k < 24
  set kk = "$&k"
  set node = xs{$kk}.a
  meas tran coarse{$kk} find v($node) at=56n
  let k = k + 1
end
rusage all
.endc
.end
