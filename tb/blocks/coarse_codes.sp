coarse flash decisions on held inputs away from every threshold
* ==========================================================================
* coarse_codes.sp: coarse flash thermometer on held inputs
* ==========================================================================

.param tconv = 50n

* --------------------------------------------------------------------------
* Supply and references through the package, decoupling
* --------------------------------------------------------------------------
VDD   vddext 0 {vdd}
RPKD  vddext vdda 0.2
LPKD  vdda   vdd  2n

VREFP vrpext 0 {vrefp}
VREFN vrnext 0 {vrefn}
RPKP  vrpext vrpa 0.2
LPKP  vrpa   vrefp 2n
RPKN  vrnext vrna 0.2
LPKN  vrna   vrefn 2n

* the converter's own decoupling cells
XDECR vrefp  vrefn decap_ref
XDECV vdd    0     decap_vdd

VLP   lpsrc  0 0
RLP   lpsrc  lp 50

* --------------------------------------------------------------------------
* Held inputs in LSB: warm-up at 0, then 0, +32, -32, +64, -64, +100, -100,
* +full scale and -full scale, each 16 LSB or more from a threshold
* --------------------------------------------------------------------------
* Each step lands in the hold phase of the conversion before, so the track
* phase starts from a settled input.
VSRCP srcp 0 PWL(0 0.5 30n 0.5 30.1n 0.5 80n 0.5 80.1n 0.625 130n 0.625
+ 130.1n 0.375 180n 0.375 180.1n 0.75 230n 0.75 230.1n 0.25 280n 0.25
+ 280.1n 0.890625 330n 0.890625 330.1n 0.109375 380n 0.109375 380.1n 1 430n 1
+ 430.1n 0)
VSRCN srcn 0 PWL(0 0.5 30n 0.5 30.1n 0.5 80n 0.5 80.1n 0.375 130n 0.375
+ 130.1n 0.625 180n 0.625 180.1n 0.25 230n 0.25 230.1n 0.75 280n 0.75
+ 280.1n 0.109375 330n 0.109375 330.1n 0.890625 380n 0.890625 380.1n 0 430n 0
+ 430.1n 1)
RSRCP srcp vinp 50
RSRCN srcn vinn 50

* sampling load of the DAC side behind its bootstrapped switch
XCDACP vinp 0 cap_cmim w=21u l=21u
XCDACN vinn 0 cap_cmim w=21u l=21u

* --------------------------------------------------------------------------
* Phases
* --------------------------------------------------------------------------
* smpe falls at 15 ns, smp 100 ps later, hold rises 320 ps after smp as in
* the converter,
* comparators evaluate from 17.5 ns to 20 ns
VSMPE smpesrc 0 PULSE(0 {vdd} 0 100p 100p 14.9n {tconv})
VSMP  smpsrc  0 PULSE(0 {vdd} 0.1n 100p 100p 14.9n {tconv})
VHOLD holdsrc 0 PULSE(0 {vdd} 15.42n 100p 100p 34.3n {tconv})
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
tran 10p 472n 0 20p

let ok = 1
let vh = v(vdd)[0]/2
* held inputs and thresholds in LSB (compose would read "32 -32" as 0)
let codes = vector(9)
let codes[0] = 0
let codes[1] = 32
let codes[2] = -32
let codes[3] = 64
let codes[4] = -64
let codes[5] = 100
let codes[6] = -100
let codes[7] = 128
let codes[8] = -128
let thresholds = vector(6)
let thresholds[0] = -80
let thresholds[1] = -48
let thresholds[2] = -16
let thresholds[3] = 16
let thresholds[4] = 48
let thresholds[5] = 80

* ------------------------------------------------------------------------
* Comparator inputs after the warm-up
* ------------------------------------------------------------------------
let lo = 1e3
let hi = -1e3
foreach node cp0 cp1 cp2 cp3 cp4 cp5 cn0 cn1 cn2 cn3 cn4 cn5
  let vmin = 1e3
  let vmax = 1e3
  meas tran vmin min v($node) from=50n to=472n
  meas tran vmax max v($node) from=50n to=472n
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
* Thermometer bits against the ideal, read at the end of each evaluation
* ------------------------------------------------------------------------
let wrong = 0
let checked = 0
let k = 1
while k < 10
  let tread = k*50n + 19.8n
  let index = k - 1
  let code = codes[index]
  let bit = 0
  while bit < 6
    let q = 1e3
    meas tran q find v(q$&bit) at=$&tread
    if q > 100
      let ok = 0
    end
    let got = q gt vh
    let expect = code gt thresholds[bit]
    if got <> expect
      let wrong = wrong + 1
    end
    let checked = checked + 1
    let bit = bit + 1
  end
  let k = k + 1
end

if (ok = 0) | (checked <> 54)
  echo "coarse_codes: a measurement failed"
  let wrong = 1e3
end

echo "wrong_decisions = $&wrong"
echo "decisions_checked = $&checked"
echo "inputs_min_v = $&lo"
echo "inputs_max_v = $&hi"
.endc

.end
