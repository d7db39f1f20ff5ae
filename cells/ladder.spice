* ==========================================================================
* ladder.spice: reference ladder for the coarse thresholds
* ==========================================================================

.subckt ladder vrefp vrefn lp vdd vss t3 t5 t7 t9 t11 t12 t13

* Two ladders divide vrefp - vrefn alike. The slow ladder is always on and
* holds the taps at 5 MS/s. The fast ladder carries most of the current at
* 20 MS/s and is cut by lp at its foot, with its taps switched off the outputs,
* because a ladder cut only at its ends would keep its middle units in
* parallel with the slow ladder and break the division.

* ------------------------------------------------------------------------
* Slow ladder, always on
* ------------------------------------------------------------------------
XRS01 s1    sfoot vss rsil w=0.5u l=150u b=0  $ 2.1 kohm at 7 ohm/sq, 30 uA, 35 uA at the fast corner's 6.02 ohm/sq
XRS02 s2    s1    vss rsil w=0.5u l=150u b=0
XRS03 t3    s2    vss rsil w=0.5u l=150u b=0
XRS04 s4    t3    vss rsil w=0.5u l=150u b=0
XRS05 t5    s4    vss rsil w=0.5u l=150u b=0
XRS06 s6    t5    vss rsil w=0.5u l=150u b=0
XRS07 t7    s6    vss rsil w=0.5u l=150u b=0
XRS08 s8    t7    vss rsil w=0.5u l=150u b=0
XRS09 t9    s8    vss rsil w=0.5u l=150u b=0
XRS10 s10   t9    vss rsil w=0.5u l=150u b=0
XRS11 t11   s10   vss rsil w=0.5u l=150u b=0
XRS12 t12   t11   vss rsil w=0.5u l=150u b=0
XRS13 t13   t12   vss rsil w=0.5u l=150u b=0
XRS14 s14   t13   vss rsil w=0.5u l=150u b=0
XRS15 s15   s14   vss rsil w=0.5u l=150u b=0
XRS16 vrefp s15   vss rsil w=0.5u l=150u b=0

* The foot switch of the fast ladder drops its current over about 12 ohm.
* This always-on copy, scaled by the ratio of the two ladders, drops the slow
* ladder's current by the same fraction, so the two agree at every corner.
XMSF  sfoot vdd   vrefn vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ 60 um scaled by 560/2100

* ------------------------------------------------------------------------
* Fast ladder, off with lp
* ------------------------------------------------------------------------
XRF01 f1    ffoot vss rsil w=1u l=80u b=0  $ 560 ohm at 7 ohm/sq, 112 uA, 130 uA at the fast corner
XRF02 f2    f1    vss rsil w=1u l=80u b=0
XRF03 f3    f2    vss rsil w=1u l=80u b=0
XRF04 f4    f3    vss rsil w=1u l=80u b=0
XRF05 f5    f4    vss rsil w=1u l=80u b=0
XRF06 f6    f5    vss rsil w=1u l=80u b=0
XRF07 f7    f6    vss rsil w=1u l=80u b=0
XRF08 f8    f7    vss rsil w=1u l=80u b=0
XRF09 f9    f8    vss rsil w=1u l=80u b=0
XRF10 f10   f9    vss rsil w=1u l=80u b=0
XRF11 f11   f10   vss rsil w=1u l=80u b=0
XRF12 f12   f11   vss rsil w=1u l=80u b=0
XRF13 f13   f12   vss rsil w=1u l=80u b=0
XRF14 f14   f13   vss rsil w=1u l=80u b=0
XRF15 f15   f14   vss rsil w=1u l=80u b=0
XRF16 vrefp f15   vss rsil w=1u l=80u b=0

* cut at the foot, so the idle ladder floats up to vrefp
XMFF  ffoot lpb   vrefn vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  $ ron 852 ohm*um at vin 0 (slow ron table), 14 ohm

* lp inverter
XMLN  lpb   lp    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 40 ps into 5 fF (typ delay table)
XMLP  lpb   lp    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ wp = 2 wn

* tap switches, off while the fast ladder floats at vrefp
* Both devices are nearly off around t9 (0.56 V) at the slow corner, so t9
* gets a wide pair to reach the fast ladder at all.
XMT3N  f3  lpb t3  vss sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ ron 1.8 kohm*um at vin 0.2 (slow ron table), 450 ohm
XMT5N  f5  lpb t5  vss sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ ron 3.2 kohm*um at vin 0.3 (slow ron table)
XMT7N  f7  lpb t7  vss sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ ron 8.5 kohm*um at vin 0.4 (slow ron table)
XMT7P  f7  lp  t7  vdd sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMT9N  f9  lpb t9  vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ about 200 kohm*um at vin 0.56 with the PMOS (slow ron table)
XMT9P  f9  lp  t9  vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMT11P f11 lp  t11 vdd sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ ron 14 kohm*um at vin 0.7 (slow ron table)
XMT12P f12 lp  t12 vdd sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ ron 10 kohm*um at vin 0.75 (slow ron table)
XMT13P f13 lp  t13 vdd sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ ron 6.2 kohm*um at vin 0.8 (slow ron table)

* ------------------------------------------------------------------------
* Tap decoupling
* ------------------------------------------------------------------------
* For a differential input at 0.5 V common mode the coarse capacitors pull
* equal and opposite charge from t13 and t3, t11 and t5, t9 and t7, so each of
* these pairs has one capacitor across it, which counts twice. The capacitors
* to vss take the switches' channel charge, which has the same sign on every tap.
XCD13 t13 t3  cap_cmim w=54u l=54u  $ 4.4 pF across
XCD11 t11 t5  cap_cmim w=42u l=42u  $ 2.6 pF across
XCD9  t9  t7  cap_cmim w=32u l=32u  $ 1.5 pF across
XCG3  t3  vss cap_cmim w=58u l=58u  $ 5 pF, NMOS channel charge adds here
XCG5  t5  vss cap_cmim w=58u l=58u  $ 5 pF, as t3
XCG7  t7  vss cap_cmim w=58u l=58u  $ 5 pF
XCG9  t9  vss cap_cmim w=68u l=68u  $ 7 pF, the PMOS hold switches pull the upper taps down together
XCG11 t11 vss cap_cmim w=68u l=68u  $ 7 pF
XCG12 t12 vss cap_cmim w=26u l=26u  $ 1 pF
XCG13 t13 vss cap_cmim w=68u l=68u  $ 7 pF

.ends ladder
