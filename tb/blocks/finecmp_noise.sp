finecmp_noise: input-referred noise estimate of the fine comparator
* ==========================================================================
* finecmp_noise.sp: fine comparator noise estimate from .noise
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
* Clocked copy for the integration time, 0.15 V common mode
* --------------------------------------------------------------------------
vp2   inp2  0     0.1505
vn2   inn2  0     0.1495
xd2   inp2  inn2  clk vbp outp2 outn2 vdd 0 finecmp

* --------------------------------------------------------------------------
* Copy held in evaluation with its integrating nodes at 0.3 V
* --------------------------------------------------------------------------
* ngspice has no periodic noise analysis. The pair's noise current into the
* held nodes is read as a density and weighted by the integration window.
vp1   inp1  0     dc 0.15 ac 1
vn1   inn1  0     0.15
xd1   inp1  inn1  vdd vbp outp1 outn1 vdd 0 finecmp
vh1   xd1.d1 hd1  0
vh2   xd1.d2 hd2  0
vd1   hd1   0     0.3
vd2   hd2   0     0.3
hm1   m1    0     vh1 1
hm2   m2    0     vh2 1

.control
set num_threads=1

* integration time: clk edge, where d1/d2 are released with the tail already
* running, until the first latch output has fallen by a tenth of vdd. The
* latch gates start just under an NMOS threshold and follow d1/d2 through
* the coupling capacitors, so regeneration starts after 0.2 to 0.3 V of
* drain swing and the pair stays saturated over the whole window.
save vdd clk xd2.o1 xd2.o2
tran 10p 10n
meas tran vsupply avg v(vdd) from=0 to=1n
let half = vsupply/2
let start = 0.9*vsupply
let olow = (v(xd2.o1) + v(xd2.o2) - abs(v(xd2.o1) - v(xd2.o2)))/2
let tclk = -1
let tint = -1
meas tran tclk when v(clk)=$&half rise=2
meas tran tint when olow=$&start fall=1 from=$&tclk
let failed = 0
if tclk < 0 or tint < 0
  let failed = 1
end
let tw = tint - tclk

* input-referred density, weighted by the window's sinc^2 and summed
save all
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

echo "noise_mv_rms = $&vn"
echo "noise_density_nv = $&dens"
echo "integration_ns = $&twns"
echo "failed_meas = $&tran1.failed"
.endc
.end
