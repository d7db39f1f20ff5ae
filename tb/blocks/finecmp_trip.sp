finecmp_trip: fine comparator drains where the latch starts to regenerate
* ==========================================================================
* finecmp_trip.sp: fine comparator trip level at -0.02 and 0.30 V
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
* +1 mV at -0.02 V (xlo) and 0.30 V (xhi), SR latch loads
* --------------------------------------------------------------------------
vplo  inplo 0     -0.0195
vnlo  innlo 0     -0.0205
xlo   inplo innlo clk vbp outplo outnlo vdd 0 finecmp
xslo  qlo   outnlo qblo vdd 0 sg13g2_nor2_1
xrlo  qblo  outplo qlo  vdd 0 sg13g2_nor2_1

vphi  inphi 0     0.3005
vnhi  innhi 0     0.2995
xhi   inphi innhi clk vbp outphi outnhi vdd 0 finecmp
xshi  qhi   outnhi qbhi vdd 0 sg13g2_nor2_1
xrhi  qbhi  outphi qhi  vdd 0 sg13g2_nor2_1

.control
set num_threads=1
save vdd clk outplo outnlo outphi outnhi xlo.d1 xlo.d2 xlo.s xlo.o1 xlo.o2 xlo.vpre
+ xhi.d1 xhi.d2 xhi.s xhi.o1 xhi.o2
tran 10p 22n
meas tran vsupply avg v(vdd) from=0 to=1n
let half = vsupply/2
let start = 0.9*vsupply
let failed = 0

* third evaluation, decided where outp, the winner, crosses mid-rail
* The losing output also rises while both latch sides fall together, so the
* outputs' sum would cross mid-rail early. Its peak is given as well.
let tclk = -1
let tdlo = -1
let tdhi = -1
meas tran tclk when v(clk)=$&half rise=3
meas tran tdlo when v(outplo)=$&half rise=1 from=$&tclk
meas tran tdhi when v(outphi)=$&half rise=1 from=$&tclk
let tend = tclk + 2.4e-9
meas tran loserlo max v(outnlo) from=$&tclk to=$&tend
meas tran loserhi max v(outnhi) from=$&tclk to=$&tend

* regeneration starts where the lower latch output has fallen by a tenth of vdd
let tslo = -1
let tshi = -1
let olo = (v(xlo.o1) + v(xlo.o2) - abs(v(xlo.o1) - v(xlo.o2)))/2
let ohi = (v(xhi.o1) + v(xhi.o2) - abs(v(xhi.o1) - v(xhi.o2)))/2
meas tran tslo when olo=$&start fall=1 from=$&tclk
meas tran tshi when ohi=$&start fall=1 from=$&tclk
if tclk < 0 or tdlo < 0 or tdhi < 0 or tslo < 0 or tshi < 0
  let failed = failed + 1
end

* drains and common source at that moment
let drainlo = (v(xlo.d1) + v(xlo.d2))/2
let drainhi = (v(xhi.d1) + v(xhi.d2))/2
meas tran dlo find drainlo at=$&tslo
meas tran dhi find drainhi at=$&tshi
meas tran slo find v(xlo.s) at=$&tslo
meas tran shi find v(xhi.s) at=$&tshi
meas tran vpre avg v(xlo.vpre) from=10n to=12n

let declo = (tdlo - tclk)*1e9
let dechi = (tdhi - tclk)*1e9
let intlo = (tslo - tclk)*1e9
let inthi = (tshi - tclk)*1e9
let sdlo = slo - dlo
let sdhi = shi - dhi
echo "decision_lo_ns = $&declo"
echo "decision_hi_ns = $&dechi"
echo "regeneration_lo_ns = $&intlo"
echo "regeneration_hi_ns = $&inthi"
echo "drain_lo_v = $&dlo"
echo "drain_hi_v = $&dhi"
echo "source_over_drain_lo_v = $&sdlo"
echo "source_over_drain_hi_v = $&sdhi"
echo "loser_peak_lo_v = $&loserlo"
echo "loser_peak_hi_v = $&loserhi"
echo "vpre_v = $&vpre"
echo "failed_meas = $&failed"
.endc
.end
