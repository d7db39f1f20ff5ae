coarse flash at full scale, comparator input range and decisions
* ==========================================================================
* coarse_fs.sp: coarse flash at plus and minus full scale
* ==========================================================================

.param tconv = 50n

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
VLP   lp     0 0

* --------------------------------------------------------------------------
* Inputs: mid scale, +0 dBFS, -0 dBFS, +1 dB below, -1 dB below
* Each step lands in the hold phase, while the coarse capacitors are off the
* inputs, so the track phase starts from a settled input.
* --------------------------------------------------------------------------
VSRCP srcp 0 PWL(0 0.5 30n 0.5 30.1n 1.0 80n 1.0 80.1n 0.0 130n 0.0 130.1n 0.9455 180n 0.9455 180.1n 0.0545)
VSRCN srcn 0 PWL(0 0.5 30n 0.5 30.1n 0.0 80n 0.0 80.1n 1.0 130n 1.0 130.1n 0.0545 180n 0.0545 180.1n 0.9455)
RSRCP srcp vinp 50
RSRCN srcn vinn 50

* smpe falls at 15 ns, smp 100 ps later, hold rises 150 ps after smp,
* comparators evaluate from 17.5 ns to 20 ns
VSMPE smpesrc 0 PULSE(0 {vdd} 0 100p 100p 14.9n {tconv})
VSMP  smpsrc  0 PULSE(0 {vdd} 0.1n 100p 100p 14.9n {tconv})
VHOLD holdsrc 0 PULSE(0 {vdd} 15.25n 100p 100p 34.5n {tconv})
VCMP  cmpsrc  0 PULSE(0 {vdd} 17.45n 100p 100p 2.4n {tconv})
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
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
+ v(cp0) v(cp1) v(cp2) v(cp3) v(cp4) v(cp5) v(cn0) v(cn1) v(cn2) v(cn3) v(cn4) v(cn5)
tran 10p 250n 0 20p

let ok = 1
let vh = v(vdd)[0]/2

* ------------------------------------------------------------------------
* Comparator inputs from the first full-scale track to the end
* ------------------------------------------------------------------------
let lo = 1e3
let hi = -1e3
foreach node cp0 cp1 cp2 cp3 cp4 cp5 cn0 cn1 cn2 cn3 cn4 cn5
  let vmin = 1e3
  let vmax = 1e3
  meas tran vmin min v($node) from=50n to=250n
  meas tran vmax max v($node) from=50n to=250n
  if (vmin > 100) | (vmax > 100)
    let ok = 0
  end
  if vmin < lo
    let lo = vmin
  end
  if vmax > hi
    let hi = vmax
  end
end

* ------------------------------------------------------------------------
* Decisions, latched at the end of each evaluation
* ------------------------------------------------------------------------
let wrong = 0
let k = 1
while k < 5
  let tread = k*50n + 19.8n
  let expect = 1
  if (k = 2) | (k = 4)
    let expect = 0
  end
  foreach bit 0 1 2 3 4 5
    let q = 1e3
    meas tran q find v(q$bit) at=$&tread
    if q > 100
      let ok = 0
    end
    let got = 0
    if q > vh
      let got = 1
    end
    if got <> expect
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end

if ok = 0
  echo "coarse_fs: a measurement failed"
  let wrong = 1e3
end

echo "inputs_min_v = $&lo"
echo "inputs_max_v = $&hi"
echo "wrong_decisions = $&wrong"
let supply = v(vdd)[0]
echo "supply_v = $&supply"
.endc

.end
