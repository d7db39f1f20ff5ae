strongarm_noise: input-referred noise estimate of the StrongARM
* ==========================================================================
* strongarm_noise.sp: StrongARM noise estimate from .noise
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
* Clocked copy for the integration time, 0.75 V common mode
* --------------------------------------------------------------------------
vp2   sp2   0     0.7505
vn2   sn2   0     0.7495
rp2   sp2   inp2  50
rn2   sn2   inn2  50
cp2   inp2  0     40f
cn2   inn2  0     40f
xd2   inp2  inn2  clk outp2 outn2 vdd 0 strongarm

* --------------------------------------------------------------------------
* Copy held in evaluation, latch outputs at vdd
* --------------------------------------------------------------------------
* ngspice has no periodic noise analysis. The pair's noise current into the
* held a1 and a2 is read as a density and weighted by the integration window.
* The estimate takes the pair at one bias point for the whole window and
* leaves out the latch. a1 and a2 are set below to the clocked copy's mean
* over the window, and o1 and o2 sit at vdd, so the latch devices are off.
vp1   sp1   0     dc 0.75 ac 1
vn1   sn1   0     0.75
rp1   sp1   inp1  50
rn1   sn1   inn1  50
cp1   inp1  0     40f
cn1   inn1  0     40f
xd1   inp1  inn1  vdd outp1 outn1 vdd 0 strongarm
vh1   xd1.a1 ha1  0
vh2   xd1.a2 ha2  0
va1   ha1   0     0.9
va2   ha2   0     0.9
vo1   xd1.o1 0    {vdd}
vo2   xd1.o2 0    {vdd}
hm1   m1    0     vh1 1
hm2   m2    0     vh2 1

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

.control
set num_threads=1

* integration time: clk edge until the lower latch output has fallen by a
* tenth of vdd, where the latch NMOS conduct and regeneration starts
save vdd clk xd2.o1 xd2.o2 xd2.a1 xd2.a2
tran 10p 10n
meas tran vsupply avg v(vdd) from=0 to=1n
let half = vsupply/2
let start = 0.9*vsupply
let olow = (v(xd2.o1) + v(xd2.o2) - abs(v(xd2.o1) - v(xd2.o2)))/2
let amid = (v(xd2.a1) + v(xd2.a2))/2
let tclk = -1
let tint = -1
let ahold = -1
meas tran tclk when v(clk)=$&half rise=2
meas tran tint when olow=$&start fall=1 from=$&tclk
let failed = 0
if tclk < 0 or tint < 0
  let failed = 1
end
meas tran ahold avg amid from=$&tclk to=$&tint
if ahold < 0
  let failed = 1
end
let tw = tint - tclk

* hold point, and the latch NMOS current there against the pair's
save all
alter va1 dc = $&ahold
alter va2 dc = $&ahold
op
let latch = 100*abs(vo1#branch + vo2#branch)/abs(vh1#branch + vh2#branch)

* input-referred density, weighted by the window's sinc^2 and summed
noise v(m1,m2) vp1 dec 20 1k 100g
setplot noise1
let f = frequency
let w = (sin(pi*f*tran1.tw)/(pi*f*tran1.tw))^2
let s = inoise_spectrum^2*w
let n = length(f)
let acc = 0
let k = 1
while k < n
  let acc = acc + 0.5*(s[k] + s[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let vn = sqrt(acc)*1e3
let dens = inoise_spectrum[100]*1e9
let twns = tran1.tw*1e9
let holdv = tran1.ahold
let share = op1.latch

echo "noise_mv_rms = $&vn"
echo "noise_density_nv = $&dens"
echo "integration_ns = $&twns"
echo "hold_v = $&holdv"
echo "latch_share_pct = $&share"
echo "failed_meas = $&tran1.failed"
.endc
.end
