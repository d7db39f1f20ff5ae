ladder tap settling under the coarse capacitors, both speeds
* ==========================================================================
* ladder.sp: tap settling and ladder current
* ==========================================================================

.param fin   = 8.75e6
.param amp   = 0.4455
.param tcyc  = 5n
.param tconv = {10*tcyc}

* --------------------------------------------------------------------------
* Supply, references through the package, decoupling
* --------------------------------------------------------------------------
VDD   vdd    0 {vdd}
VREFP vrpext 0 {vrefp}
VREFN vrnext 0 {vrefn}
RPKP  vrpext vrpa 0.2
LPKP  vrpa   vrefp 2n
RPKN  vrnext vrna 0.2
LPKN  vrna   vrefn 2n
CDEC  vrefp  vrefn 140p
* damped half, about sqrt(L/C) in series
CDECD vrefp  vdamp 140p
RDECD vdamp  vrefn 3.8

VLP   lpsrc  0 0
RLP   lpsrc  lp 50

* --------------------------------------------------------------------------
* Input and conversion phases
* --------------------------------------------------------------------------
VSRCP srcp 0 SIN(0.5 {amp} {fin} 0 0 0)
VSRCN srcn 0 SIN(0.5 {-amp} {fin} 0 0 0)
RSRCP srcp vinp 50
RSRCN srcn vinn 50

* smpe falls after three cycles, smp 100 ps later, hold rises 150 ps after
* smp, comparators evaluate in the low half of the next cycle
VSMPE smpesrc 0 PULSE(0 {vdd} 0 100p 100p {3*tcyc - 0.1n} {tconv})
VSMP  smpsrc  0 PULSE(0 {vdd} 0.1n 100p 100p {3*tcyc - 0.1n} {tconv})
VHOLD holdsrc 0 PULSE(0 {vdd} {3*tcyc + 0.25n} 100p 100p {7*tcyc - 0.5n} {tconv})
VCMP  cmpsrc  0 PULSE(0 {vdd} {3.5*tcyc - 0.05n} 100p 100p {0.5*tcyc - 0.1n} {tconv})
RSMPE smpesrc smpe 50
RSMP  smpsrc  smp  50
RHOLD holdsrc hold 50
RCMP  cmpsrc  cmpclk 50

* --------------------------------------------------------------------------
* Ladder, coarse capacitors, comparators and latches
* --------------------------------------------------------------------------
XLAD  vrefp vrefn lp vdd 0 t3 t5 t7 t9 t11 t12 t13 ladder
XCTH  vinp vinn t3 t5 t7 t9 t11 t13 t12 smp smpe hold
+ cp0 cp1 cp2 cp3 cp4 cp5 cn0 cn1 cn2 cn3 cn4 cn5 vdd 0 coarse_th

XSA0 cp0 cn0 cmpclk op0 on0 vdd 0 strongarm
XSA1 cp1 cn1 cmpclk op1 on1 vdd 0 strongarm
XSA2 cp2 cn2 cmpclk op2 on2 vdd 0 strongarm
XSA3 cp3 cn3 cmpclk op3 on3 vdd 0 strongarm
XSA4 cp4 cn4 cmpclk op4 on4 vdd 0 strongarm
XSA5 cp5 cn5 cmpclk op5 on5 vdd 0 strongarm

XLS0 q0 on0 qb0 vdd 0 sg13g2_nor2_1
XLR0 qb0 op0 q0 vdd 0 sg13g2_nor2_1
XLS1 q1 on1 qb1 vdd 0 sg13g2_nor2_1
XLR1 qb1 op1 q1 vdd 0 sg13g2_nor2_1
XLS2 q2 on2 qb2 vdd 0 sg13g2_nor2_1
XLR2 qb2 op2 q2 vdd 0 sg13g2_nor2_1
XLS3 q3 on3 qb3 vdd 0 sg13g2_nor2_1
XLR3 qb3 op3 q3 vdd 0 sg13g2_nor2_1
XLS4 q4 on4 qb4 vdd 0 sg13g2_nor2_1
XLR4 qb4 op4 q4 vdd 0 sg13g2_nor2_1
XLS5 q5 on5 qb5 vdd 0 sg13g2_nor2_1
XLR5 qb5 op5 q5 vdd 0 sg13g2_nor2_1

* wire estimates
COP0 op0 0 2f
CON0 on0 0 2f
COP1 op1 0 2f
CON1 on1 0 2f
COP2 op2 0 2f
CON2 on2 0 2f
COP3 op3 0 2f
CON3 on3 0 2f
COP4 op4 0 2f
CON4 on4 0 2f
COP5 op5 0 2f
CON5 on5 0 2f

.control
set num_threads=1
save v(vrefp) v(vrefn) v(vdd) v(t3) v(t5) v(t7) v(t9) v(t11) v(t12) v(t13) i(vrefp)

let ok = 1

* ------------------------------------------------------------------------
* 20 MS/s, then lp high at 5 MS/s with every phase four times as long
* ------------------------------------------------------------------------
let mode = 0
while mode < 2
  let tcyc = 5n
  let first = 3
  let last = 7
  if mode = 1
    alterparam tcyc = 20n
    alterparam fin = 2.1875e6
    reset
    let vlp = v(vdd)[0]
    alter vlp dc = $&vlp
    let tcyc = 20n
    let first = 2
    let last = 4
  end
  let tconv = 10*tcyc
  let tstop = (last + 1)*tconv
  tran 10p $&tstop 0 20p

  let wait = 0.3*tcyc
  let settle = 0
  let error = 0
  let k = first
  while k <= last
    let th = k*tconv + 3*tcyc + 0.3n
    let tw = th + wait
    let tf = th + 6*tcyc
    let vp = 1e3
    let vn = 1e3
    meas tran vp find v(vrefp) at=$&tw
    meas tran vn find v(vrefn) at=$&tw
    if (vp > 100) | (vn > 100)
      let ok = 0
    end
    foreach tap 3 5 7 9 11 12 13
      let va = 1e3
      let vb = 1e3
      meas tran va find v(t$tap) at=$&tw
      meas tran vb find v(t$tap) at=$&tf
      if (va > 100) | (vb > 100)
        let ok = 0
      end
      if abs(va - vb) > settle
        let settle = abs(va - vb)
      end
      let ideal = vn + $tap/16*(vp - vn)
      if abs(va - ideal) > error
        let error = abs(va - ideal)
      end
    end
    let k = k + 1
  end

  let iref = 1e3
  let tfrom = first*tconv
  meas tran iref avg i(vrefp) from=$&tfrom to=$&tstop
  if iref > 100
    let ok = 0
  end
  if ok = 0
    echo "ladder: a measurement failed"
    let settle = 1
  end
  let settle_mv = settle*1e3
  let error_mv  = error*1e3
  let current   = -iref*1e6
  if mode = 0
    echo "tap_settle_mv = $&settle_mv"
    echo "tap_error_mv = $&error_mv"
    echo "ladder_ua = $&current"
  else
    echo "tap_settle_lp_mv = $&settle_mv"
    echo "tap_error_lp_mv = $&error_mv"
    echo "ladder_lp_ua = $&current"
  end
  let mode = mode + 1
end
.endc

.end
