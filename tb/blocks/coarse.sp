coarse flash sampled value against the DAC's, 20 MS/s sine
* ==========================================================================
* coarse.sp: coarse sampling against the bootstrapped DAC sample
* ==========================================================================

.param fin   = 8.75e6
.param amp   = 0.4455
.param tconv = 50n

* DAC side, 128 units a side
.subckt dac_side top bottom
XU000 top bottom cap_cmim w=1.8u l=1.8u
XU001 top bottom cap_cmim w=1.8u l=1.8u
XU002 top bottom cap_cmim w=1.8u l=1.8u
XU003 top bottom cap_cmim w=1.8u l=1.8u
XU004 top bottom cap_cmim w=1.8u l=1.8u
XU005 top bottom cap_cmim w=1.8u l=1.8u
XU006 top bottom cap_cmim w=1.8u l=1.8u
XU007 top bottom cap_cmim w=1.8u l=1.8u
XU008 top bottom cap_cmim w=1.8u l=1.8u
XU009 top bottom cap_cmim w=1.8u l=1.8u
XU010 top bottom cap_cmim w=1.8u l=1.8u
XU011 top bottom cap_cmim w=1.8u l=1.8u
XU012 top bottom cap_cmim w=1.8u l=1.8u
XU013 top bottom cap_cmim w=1.8u l=1.8u
XU014 top bottom cap_cmim w=1.8u l=1.8u
XU015 top bottom cap_cmim w=1.8u l=1.8u
XU016 top bottom cap_cmim w=1.8u l=1.8u
XU017 top bottom cap_cmim w=1.8u l=1.8u
XU018 top bottom cap_cmim w=1.8u l=1.8u
XU019 top bottom cap_cmim w=1.8u l=1.8u
XU020 top bottom cap_cmim w=1.8u l=1.8u
XU021 top bottom cap_cmim w=1.8u l=1.8u
XU022 top bottom cap_cmim w=1.8u l=1.8u
XU023 top bottom cap_cmim w=1.8u l=1.8u
XU024 top bottom cap_cmim w=1.8u l=1.8u
XU025 top bottom cap_cmim w=1.8u l=1.8u
XU026 top bottom cap_cmim w=1.8u l=1.8u
XU027 top bottom cap_cmim w=1.8u l=1.8u
XU028 top bottom cap_cmim w=1.8u l=1.8u
XU029 top bottom cap_cmim w=1.8u l=1.8u
XU030 top bottom cap_cmim w=1.8u l=1.8u
XU031 top bottom cap_cmim w=1.8u l=1.8u
XU032 top bottom cap_cmim w=1.8u l=1.8u
XU033 top bottom cap_cmim w=1.8u l=1.8u
XU034 top bottom cap_cmim w=1.8u l=1.8u
XU035 top bottom cap_cmim w=1.8u l=1.8u
XU036 top bottom cap_cmim w=1.8u l=1.8u
XU037 top bottom cap_cmim w=1.8u l=1.8u
XU038 top bottom cap_cmim w=1.8u l=1.8u
XU039 top bottom cap_cmim w=1.8u l=1.8u
XU040 top bottom cap_cmim w=1.8u l=1.8u
XU041 top bottom cap_cmim w=1.8u l=1.8u
XU042 top bottom cap_cmim w=1.8u l=1.8u
XU043 top bottom cap_cmim w=1.8u l=1.8u
XU044 top bottom cap_cmim w=1.8u l=1.8u
XU045 top bottom cap_cmim w=1.8u l=1.8u
XU046 top bottom cap_cmim w=1.8u l=1.8u
XU047 top bottom cap_cmim w=1.8u l=1.8u
XU048 top bottom cap_cmim w=1.8u l=1.8u
XU049 top bottom cap_cmim w=1.8u l=1.8u
XU050 top bottom cap_cmim w=1.8u l=1.8u
XU051 top bottom cap_cmim w=1.8u l=1.8u
XU052 top bottom cap_cmim w=1.8u l=1.8u
XU053 top bottom cap_cmim w=1.8u l=1.8u
XU054 top bottom cap_cmim w=1.8u l=1.8u
XU055 top bottom cap_cmim w=1.8u l=1.8u
XU056 top bottom cap_cmim w=1.8u l=1.8u
XU057 top bottom cap_cmim w=1.8u l=1.8u
XU058 top bottom cap_cmim w=1.8u l=1.8u
XU059 top bottom cap_cmim w=1.8u l=1.8u
XU060 top bottom cap_cmim w=1.8u l=1.8u
XU061 top bottom cap_cmim w=1.8u l=1.8u
XU062 top bottom cap_cmim w=1.8u l=1.8u
XU063 top bottom cap_cmim w=1.8u l=1.8u
XU064 top bottom cap_cmim w=1.8u l=1.8u
XU065 top bottom cap_cmim w=1.8u l=1.8u
XU066 top bottom cap_cmim w=1.8u l=1.8u
XU067 top bottom cap_cmim w=1.8u l=1.8u
XU068 top bottom cap_cmim w=1.8u l=1.8u
XU069 top bottom cap_cmim w=1.8u l=1.8u
XU070 top bottom cap_cmim w=1.8u l=1.8u
XU071 top bottom cap_cmim w=1.8u l=1.8u
XU072 top bottom cap_cmim w=1.8u l=1.8u
XU073 top bottom cap_cmim w=1.8u l=1.8u
XU074 top bottom cap_cmim w=1.8u l=1.8u
XU075 top bottom cap_cmim w=1.8u l=1.8u
XU076 top bottom cap_cmim w=1.8u l=1.8u
XU077 top bottom cap_cmim w=1.8u l=1.8u
XU078 top bottom cap_cmim w=1.8u l=1.8u
XU079 top bottom cap_cmim w=1.8u l=1.8u
XU080 top bottom cap_cmim w=1.8u l=1.8u
XU081 top bottom cap_cmim w=1.8u l=1.8u
XU082 top bottom cap_cmim w=1.8u l=1.8u
XU083 top bottom cap_cmim w=1.8u l=1.8u
XU084 top bottom cap_cmim w=1.8u l=1.8u
XU085 top bottom cap_cmim w=1.8u l=1.8u
XU086 top bottom cap_cmim w=1.8u l=1.8u
XU087 top bottom cap_cmim w=1.8u l=1.8u
XU088 top bottom cap_cmim w=1.8u l=1.8u
XU089 top bottom cap_cmim w=1.8u l=1.8u
XU090 top bottom cap_cmim w=1.8u l=1.8u
XU091 top bottom cap_cmim w=1.8u l=1.8u
XU092 top bottom cap_cmim w=1.8u l=1.8u
XU093 top bottom cap_cmim w=1.8u l=1.8u
XU094 top bottom cap_cmim w=1.8u l=1.8u
XU095 top bottom cap_cmim w=1.8u l=1.8u
XU096 top bottom cap_cmim w=1.8u l=1.8u
XU097 top bottom cap_cmim w=1.8u l=1.8u
XU098 top bottom cap_cmim w=1.8u l=1.8u
XU099 top bottom cap_cmim w=1.8u l=1.8u
XU100 top bottom cap_cmim w=1.8u l=1.8u
XU101 top bottom cap_cmim w=1.8u l=1.8u
XU102 top bottom cap_cmim w=1.8u l=1.8u
XU103 top bottom cap_cmim w=1.8u l=1.8u
XU104 top bottom cap_cmim w=1.8u l=1.8u
XU105 top bottom cap_cmim w=1.8u l=1.8u
XU106 top bottom cap_cmim w=1.8u l=1.8u
XU107 top bottom cap_cmim w=1.8u l=1.8u
XU108 top bottom cap_cmim w=1.8u l=1.8u
XU109 top bottom cap_cmim w=1.8u l=1.8u
XU110 top bottom cap_cmim w=1.8u l=1.8u
XU111 top bottom cap_cmim w=1.8u l=1.8u
XU112 top bottom cap_cmim w=1.8u l=1.8u
XU113 top bottom cap_cmim w=1.8u l=1.8u
XU114 top bottom cap_cmim w=1.8u l=1.8u
XU115 top bottom cap_cmim w=1.8u l=1.8u
XU116 top bottom cap_cmim w=1.8u l=1.8u
XU117 top bottom cap_cmim w=1.8u l=1.8u
XU118 top bottom cap_cmim w=1.8u l=1.8u
XU119 top bottom cap_cmim w=1.8u l=1.8u
XU120 top bottom cap_cmim w=1.8u l=1.8u
XU121 top bottom cap_cmim w=1.8u l=1.8u
XU122 top bottom cap_cmim w=1.8u l=1.8u
XU123 top bottom cap_cmim w=1.8u l=1.8u
XU124 top bottom cap_cmim w=1.8u l=1.8u
XU125 top bottom cap_cmim w=1.8u l=1.8u
XU126 top bottom cap_cmim w=1.8u l=1.8u
XU127 top bottom cap_cmim w=1.8u l=1.8u
.ends dac_side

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
* Input and conversion phases
* --------------------------------------------------------------------------
VSRCP srcp 0 SIN(0.5 {amp} {fin} 0 0 0)
VSRCN srcn 0 SIN(0.5 {-amp} {fin} 0 0 0)
RSRCP srcp vinp 50
RSRCN srcn vinn 50

* smp through a kit buffer; smpe from its own source, set to fall about
* 75 ps ahead of smp, within the 100 ps that the controller may leave
VCLK  clksrc  0 PULSE(0 {vdd} 0 100p 100p 14.9n {tconv})
VSMPE smpesrc 0 PULSE(0 {vdd} 0.1n 100p 100p 14.9n {tconv})
VHOLD holdsrc 0 PULSE(0 {vdd} 15.42n 100p 100p 34.3n {tconv})
VCMP  cmpsrc  0 PULSE(0 {vdd} 17.45n 100p 100p 2.4n {tconv})
RSMPE smpesrc smpe 50
RCLK  clksrc  clk  50
RHOLD holdsrc hold 50
RCMP  cmpsrc  cmpclk 50
XBUF  smp clk vdd 0 sg13g2_buf_2

* --------------------------------------------------------------------------
* Sampling switches and DAC top plates
* --------------------------------------------------------------------------
XBSP  vinp topp smp vdd 0 bootstrap
XBSN  vinn topn smp vdd 0 bootstrap
XDACP topp vrefp dac_side
XDACN topn vrefp dac_side
* fine comparator gate estimate
CCMPP topp 0 8f
CCMPN topn 0 8f
* wire estimate
CWIRP topp 0 20f
CWIRN topn 0 20f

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
save v(vdd) v(smp) v(smpe) v(topp) v(topn) v(t3) v(t5) v(t7) v(t9) v(t11) v(t13)
+ v(cp0) v(cp1) v(cp2) v(cp3) v(cp4) v(cp5) v(cn0) v(cn1) v(cn2) v(cn3) v(cn4) v(cn5)
tran 10p 900n 0 20p

let ok = 1
let vh = v(vdd)[0]/2
let vdac = v(topp) - v(topn)
let d0 = v(cp0) - v(cn0)
let d1 = v(cp1) - v(cn1)
let d2 = v(cp2) - v(cn2)
let d3 = v(cp3) - v(cn3)
let d4 = v(cp4) - v(cn4)
let d5 = v(cp5) - v(cn5)
let step = v(t9) - v(t7)
let th0 = v(t3) - v(t13)
let th1 = v(t5) - v(t11)
let th2 = v(t7) - v(t9)
let th3 = v(t9) - v(t7)
let th4 = v(t11) - v(t5)
let th5 = v(t13) - v(t3)

* ------------------------------------------------------------------------
* Sampled values just before the comparators fire, conversions 2 to 17
* ------------------------------------------------------------------------
* Pairs 2 and 3 give a*(v + 16 LSB) and a*(v - 16 LSB), from which both the
* attenuation a and the coarse sample v follow, to compare with the DAC.
let n = 16
let err = vector(n)
let att = vector(n)
let skew = vector(n)
let vsample = vector(n)
let tsample = vector(n)
let k = 0
while k < n
  let tread = (k + 2)*50n + 17.3n
  let edge = k + 3
  let te = -1
  let ts = -1
  meas tran te when v(smpe)=$&vh fall=$&edge
  meas tran ts when v(smp)=$&vh fall=$&edge
  let a2 = 1e3
  let a3 = 1e3
  let ad = 1e3
  let at = 1e3
  meas tran a2 find d2 at=$&tread
  meas tran a3 find d3 at=$&tread
  meas tran ad find vdac at=$&tread
  meas tran at find step at=$&tread
  if (a2 > 100) | (a3 > 100) | (ad > 100) | (at > 100) | (te < 0) | (ts < 0)
    let ok = 0
  end
  let a = (a2 - a3)/(2*at)
  let att[k] = a
  let err[k] = (a2 + a3)/(2*a) - ad
  let skew[k] = ts - te
  let vsample[k] = ad
  let tsample[k] = tread
  let k = k + 1
end
let coarse_dac_mv = vecmax(abs(err))*1e3

* ------------------------------------------------------------------------
* Coarse sample at the nearest threshold
* ------------------------------------------------------------------------
* A decision only needs the sign of a pair's output, so the sampled value
* counts near the pair's own threshold, where the gate capacitance of the
* StrongARM does not bend the gain. Samples within 16 LSB (125 mV) of a
* threshold are compared, with the attenuation taken near mid scale.
let lsb = 2/256
let a0 = 0
let near = 0
let k = 0
while k < n
  if abs(vsample[k]) < 16*lsb
    let a0 = a0 + att[k]
    let near = near + 1
  end
  let k = k + 1
end
if near = 0
  let ok = 0
  let near = 1
end
let a0 = a0/near

let counted = 0
let worst = 0
let k = 0
while k < n
  let tread = tsample[k]
  let vd = vsample[k]
  foreach pair 0 1 2 3 4 5
    let dp = 1e3
    let tp = 1e3
    meas tran dp find d$pair at=$&tread
    meas tran tp find th$pair at=$&tread
    if (dp > 100) | (tp > 100)
      let ok = 0
    end
    if abs(vd - tp) <= 16*lsb
      let e = dp/a0 - (vd - tp)
      if abs(e) > worst
        let worst = abs(e)
      end
      let counted = counted + 1
    end
  end
  let k = k + 1
end
if counted < 4
  let ok = 0
end
let coarse_threshold_mv = worst*1e3
let atten = mean(att)
let smp_skew_ps = mean(skew)*1e12

* ------------------------------------------------------------------------
* Comparator input range over the run
* ------------------------------------------------------------------------
let lo = 1e3
let hi = -1e3
foreach node cp0 cp1 cp2 cp3 cp4 cp5 cn0 cn1 cn2 cn3 cn4 cn5
  let vmin = 1e3
  let vmax = 1e3
  meas tran vmin min v($node) from=50n to=900n
  meas tran vmax max v($node) from=50n to=900n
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

if ok = 0
  echo "coarse: a measurement failed"
  let coarse_dac_mv = 1e3
  let coarse_threshold_mv = 1e3
end

echo "coarse_dac_mv = $&coarse_dac_mv"
echo "coarse_threshold_mv = $&coarse_threshold_mv"
echo "threshold_samples = $&counted"
echo "atten = $&atten"
echo "smp_skew_ps = $&smp_skew_ps"
echo "inputs_min_v = $&lo"
echo "inputs_max_v = $&hi"
.endc

.end
