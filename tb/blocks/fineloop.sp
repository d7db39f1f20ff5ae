fineloop: fine comparator in its loop, offset search on floating top plates
* ==========================================================================
* fineloop.sp: fine comparator threshold, kick and decision in the DAC loop
* ==========================================================================

.option method=gear reltol=1e-4

.include $ROOT/cells/sopsar_ctrl.spice
.include $ROOT/cells/sopsar.spice

* The controller starts at tclk0, once the vbp filter of the bias (about
* 140 ns) has settled, because a tail current still moving would show as
* drift. The clock runs for four edges before reset is released, so the
* reset synchroniser sees rst_n low on clock edges as in the converter, and
* rst_n rises between edges at tclk0 + 37.5 ns; the third rising edge after
* it, at tclk0 + 50 ns = tclk0 + tconv, is the first sample.
.param tclk0   = 700n
.param tconv   = 50n
.param vcmhi   = 0.565
.param vcmlo   = 0.24
.param step0   = 8m
.param dtest   = 1.2m
.param dbase   = 2.1m

* --------------------------------------------------------------------------
* Supplies and references through the package
* --------------------------------------------------------------------------
vvdd   vdd_b   0       pwl(0 0 1n 0 21n {vdd})
rp_vdd vdd_b   vdd_l   0.2
lp_vdd vdd_l   vdd     2n
rp_vss vss     vss_l   0.2
lp_vss vss_l   0       2n
vvrefp vrefp_b 0       pwl(0 0 1n 0 21n {vrefp})
rp_rp  vrefp_b vrefp_l 0.2
lp_rp  vrefp_l vrefp   2n
vvrefn vrefn_b 0       {vrefn}
rp_rn  vrefn_b vrefn_l 0.2
lp_rn  vrefn_l vrefn   2n

* --------------------------------------------------------------------------
* Clock, reset, mode and a fixed thermometer code (k = 0)
* --------------------------------------------------------------------------
vclk   clk_s   0       pulse(0 {vdd} {tclk0 + 20n} 100p 100p 2.4n 5n)
rclk   clk_s   clk     50
vrst   rst_s   0       pwl(0 0 {tclk0 + 37.5n} 0 {tclk0 + 37.6n} {vdd})
rrst   rst_s   rst_n   50
vlp    lp_s    0       0
rlp    lp_s    lp      50

vth_on  th_on_s  0 {vdd}
vth_off th_off_s 0 0
rth0   th_on_s  th0 50
rth1   th_on_s  th1 50
rth2   th_on_s  th2 50
rth3   th_off_s th3 50
rth4   th_off_s th4 50
rth5   th_off_s th5 50

* --------------------------------------------------------------------------
* Fine loop of the converter
* --------------------------------------------------------------------------
xloop vinp vinn vrefp vrefn vdd vss clk rst_n lp th0 th1 th2 th3 th4 th5
+ clk_buf smp smpe_c hold_c coarse_clk lp_q topp topn fine_clk fine_p fine_n
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 valid_c fine_loop

* coarse input gates on smp and six StrongARM clocks, estimated
cl_smp    smp        vss 40f
cl_coarse coarse_clk vss 60f

* --------------------------------------------------------------------------
* Input with the threshold search
* --------------------------------------------------------------------------
* Conversion j samples at tclk0 + j tconv and makes its first fine decision
* 7.5 ns later. Conversions 1..8 search at the high common mode, 9 and 10
* sit 1 mV either side of the threshold found, and 11..20 repeat this at
* the low common mode. Each search is a binary search on the
* first decision, read from bp4 in cycle c5 while the top plates are held.
cacc   acc     0       1p
racc   acc     0       1t
vwin   win     0       pulse(0 1 {tclk0 + 20.6n} 10p 10p 4n {tconv})
vstep  stp     0       pwl(0 0
+ {tclk0 + 25n}                0            {tclk0 + 26n}                {step0}
+ {tclk0 + 1*tconv + 25n}      {step0}      {tclk0 + 1*tconv + 26n}      {step0/2}
+ {tclk0 + 2*tconv + 25n}      {step0/2}    {tclk0 + 2*tconv + 26n}      {step0/4}
+ {tclk0 + 3*tconv + 25n}      {step0/4}    {tclk0 + 3*tconv + 26n}      {step0/8}
+ {tclk0 + 4*tconv + 25n}      {step0/8}    {tclk0 + 4*tconv + 26n}      {step0/16}
+ {tclk0 + 5*tconv + 25n}      {step0/16}   {tclk0 + 5*tconv + 26n}      {step0/32}
+ {tclk0 + 6*tconv + 25n}      {step0/32}   {tclk0 + 6*tconv + 26n}      {step0/64}
+ {tclk0 + 7*tconv + 25n}      {step0/64}   {tclk0 + 7*tconv + 26n}      0
+ {tclk0 + 10*tconv + 25n}     0            {tclk0 + 10*tconv + 26n}     {step0}
+ {tclk0 + 11*tconv + 25n}     {step0}      {tclk0 + 11*tconv + 26n}     {step0/2}
+ {tclk0 + 12*tconv + 25n}     {step0/2}    {tclk0 + 12*tconv + 26n}     {step0/4}
+ {tclk0 + 13*tconv + 25n}     {step0/4}    {tclk0 + 13*tconv + 26n}     {step0/8}
+ {tclk0 + 14*tconv + 25n}     {step0/8}    {tclk0 + 14*tconv + 26n}     {step0/16}
+ {tclk0 + 15*tconv + 25n}     {step0/16}   {tclk0 + 15*tconv + 26n}     {step0/32}
+ {tclk0 + 16*tconv + 25n}     {step0/32}   {tclk0 + 16*tconv + 26n}     {step0/64}
+ {tclk0 + 17*tconv + 25n}     {step0/64}   {tclk0 + 17*tconv + 26n}     0)
bacc   0       acc     i = 1p*v(stp)/4n*v(win)*(v(xloop.bp4) > {vdd/2} ? -1 : 1)

* The searches run dbase off centre, so that a symmetric comparator never
* meets an input of exactly zero, which would leave it metastable.
vtest  tst     0       pwl(0 {dbase}
+ {tclk0 + 8*tconv + 40n}      {dbase}          {tclk0 + 8*tconv + 41n}      {dbase + dtest}
+ {tclk0 + 9*tconv + 40n}      {dbase + dtest}  {tclk0 + 9*tconv + 41n}      {dbase - dtest}
+ {tclk0 + 10*tconv + 40n}     {dbase - dtest}  {tclk0 + 10*tconv + 41n}     {dbase}
+ {tclk0 + 18*tconv + 40n}     {dbase}          {tclk0 + 18*tconv + 41n}     {dbase + dtest}
+ {tclk0 + 19*tconv + 40n}     {dbase + dtest}  {tclk0 + 19*tconv + 41n}     {dbase - dtest})
vcm    cm      0       pwl(0 {vcmhi} {tclk0 + 10*tconv + 40n} {vcmhi} {tclk0 + 10*tconv + 41n} {vcmlo})
bsrcp  srcp    0       v = v(cm) + (v(acc) + v(tst))/2
bsrcn  srcn    0       v = v(cm) - (v(acc) + v(tst))/2
rinp   srcp    vinp    50
rinn   srcn    vinn    50

.control
set num_threads=1
save vdd clk_buf smp fine_clk fine_p fine_n topp topn acc
+ v(xloop.fine) v(xloop.bp4) v(xloop.vbp) v(xloop.xfine.d1) v(xloop.xfine.d2)
tran 10p 1.74u 0 100p

meas tran vsupply avg v(vdd) from=600n to=700n
let tclk0 = 700e-9
let half = vsupply/2
let failed = 0
let vdiff = v(topp) - v(topn)
let vcom = (v(topp) + v(topn))/2
let win = v(fine_p) + v(fine_n)
let drains = (v(xloop.xfine.d1) + v(xloop.xfine.d2))/2

* The first conversion samples at the third rising edge after reset, one
* conversion after tclk0, so conversion j starts where smp falls for the
* jth time. Its decision i
* (0..5) evaluates after the falling edge of clk_buf in cycle c(2 + i) and
* is registered at the next rising edge. The search sources assume the
* sampling times, so a conversion out of place fails the run.
let ctop = 680e-15
let kickmax = 0
let kickcm = 0
let lohi = 1
let hilo = -1
let bothlo = 1
let bothhi = -1
let dmax = 0
let odmin = 1
let wrong = 0
let sat = 0
let headhi = -1
let headlo = -1
let j = 1
while j < 21
  let tsmp = -1
  meas tran tsmp when v(smp)=$&half fall=$&j
  let tnom = tclk0 + j*50e-9
  if tsmp < tnom or tsmp > tnom + 2e-9
    let failed = failed + 1
  end
  let i = 0
  while i < 6
    let tfrom = tsmp + 5e-9 + i*5e-9
    let tf = -1
    let tr = -1
    meas tran tf when v(clk_buf)=$&half fall=1 from=$&tfrom
    meas tran tr when v(clk_buf)=$&half rise=1 from=$&tf
    if tf < 0 or tr < 0
      let failed = failed + 1
    end
    let t0 = tf - 20p
    let t1 = tr + 0.4n
    let tq = tr - 0.1n
    let v0 = -10
    let v1 = -10
    let c0 = -10
    let c1 = -10
    let q = -1
    meas tran v0 find vdiff at=$&t0
    meas tran v1 find vdiff at=$&t1
    meas tran c0 find vcom at=$&t0
    meas tran c1 find vcom at=$&t1
    meas tran q find v(xloop.fine) at=$&tq
    if v0 < -5 or v1 < -5 or c0 < -5 or c1 < -5 or q < -0.5
      let failed = failed + 1
    end
    let kick = abs(v1 - v0)
    if kick > kickmax
      let kickmax = kick
    end
    if abs(c1 - c0) > kickcm
      let kickcm = abs(c1 - c0)
    end

    * first decision: threshold bracket of each search, then the 1 mV tests
    if i eq 0
      let bit = q gt half
      let phase = floor((j - 1)/10)
      let jj = j - 1 - 10*phase
      if jj < 8
        if phase eq 0
          let cmhi = c0
          if bit and v0 < lohi
            let lohi = v0
          end
          if not bit and v0 > hilo
            let hilo = v0
          end
        else
          let cmlo = c0
          if bit and v0 < bothlo
            let bothlo = v0
          end
          if not bit and v0 > bothhi
            let bothhi = v0
          end
        end
      else
        let td = -1
        let tc = -1
        meas tran tc when v(fine_clk)=$&half rise=1 from=$&tf
        meas tran td when win=$&half rise=1 from=$&tf
        if tc < 0 or td < 0
          let failed = failed + 1
        end
        let dns = (td - tc)*1e9
        if dns > dmax
          let dmax = dns
        end

        * pair drains above their gates where the outputs cross
        let dtrip = -10
        meas tran dtrip find drains at=$&td
        if dtrip < -5
          let failed = failed + 1
        end
        let head = dtrip - c0
        if phase eq 0 and head > headhi
          let headhi = head
        end
        if phase eq 1 and head > headlo
          let headlo = head
        end
        if phase eq 0
          let od = abs(v0 - (lohi + hilo)/2)
        else
          let od = abs(v0 - (bothlo + bothhi)/2)
        end
        if od < odmin
          let odmin = od
        end
        let expect = jj eq 8
        if bit ne expect
          let wrong = wrong + 1
        end
      end
    end
    let i = i + 1
  end
  let j = j + 1
end

* a bracket side left unset means the threshold is outside the search
if lohi > 0.5 or hilo < -0.5 or bothlo > 0.5 or bothhi < -0.5
  let sat = 1
end
let offhi = (lohi + hilo)/2*1e3
let offlo = (bothlo + bothhi)/2*1e3
let gaphi = (lohi - hilo)*1e3
let gaplo = (bothlo - bothhi)*1e3
let offchange = abs(offhi - offlo)
let kickmv = kickmax*1e3
let kickfc = ctop*kickmax/2*1e15
let kickcmmv = kickcm*1e3
let odminmv = odmin*1e3

meas tran vbias0 avg v(xloop.vbp) from=700n to=750n
meas tran vbias1 avg v(xloop.vbp) from=1.69u to=1.74u
let vbp_drift = abs(vbias1 - vbias0)*1e3

* tail bias during each search, so a drift is not read as a common-mode change
let vbphi = -10
let vbplo = -10
meas tran vbphi avg v(xloop.vbp) from=750n to=1.15u
meas tran vbplo avg v(xloop.vbp) from=1.25u to=1.65u
if vbphi < -5 or vbplo < -5
  let failed = failed + 1
end
let vbp_shift = (vbphi - vbplo)*1e3

echo "offset_hi_mv = $&offhi"
echo "offset_lo_mv = $&offlo"
echo "offset_change_mv = $&offchange"
echo "bracket_hi_mv = $&gaphi"
echo "bracket_lo_mv = $&gaplo"
echo "cm_hi_v = $&cmhi"
echo "cm_lo_v = $&cmlo"
echo "kick_diff_mv = $&kickmv"
echo "kick_diff_fc = $&kickfc"
echo "kick_cm_mv = $&kickcmmv"
echo "decision_1mv_ns = $&dmax"
echo "overdrive_min_mv = $&odminmv"
echo "wrong_1mv = $&wrong"
echo "search_clipped = $&sat"
echo "vbp_drift_mv = $&vbp_drift"
echo "vbp_search_shift_mv = $&vbp_shift"
echo "drain_over_gate_hi_v = $&headhi"
echo "drain_over_gate_lo_v = $&headlo"
echo "failed_meas = $&failed"
.endc
.end
