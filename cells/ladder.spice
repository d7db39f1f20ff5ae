* ==========================================================================
* ladder.spice: reference ladder for the coarse thresholds
* ==========================================================================

.subckt ladder vrefp vrefn lp vdd vss t3 t5 t7 t9 t11 t12 t13

* The ladder draws under 50 uA at every corner, so it needs no low-power
* switch and lp is not used. A second ladder switched off at its ends cannot
* share the taps, because its middle units would stay in parallel with the
* first ladder's and break the division in lp.

* ------------------------------------------------------------------------
* Sixteen equal units
* ------------------------------------------------------------------------
XR01 t1 vrefn vss rsil w=0.5u l=116u b=0  $ 1.6 kohm at 7 ohm/sq, 46 uA at the fast corner's 6.02 ohm/sq
XR02 t2 t1 vss rsil w=0.5u l=116u b=0
XR03 t3 t2 vss rsil w=0.5u l=116u b=0
XR04 t4 t3 vss rsil w=0.5u l=116u b=0
XR05 t5 t4 vss rsil w=0.5u l=116u b=0
XR06 t6 t5 vss rsil w=0.5u l=116u b=0
XR07 t7 t6 vss rsil w=0.5u l=116u b=0
XR08 t8 t7 vss rsil w=0.5u l=116u b=0
XR09 t9 t8 vss rsil w=0.5u l=116u b=0
XR10 t10 t9 vss rsil w=0.5u l=116u b=0
XR11 t11 t10 vss rsil w=0.5u l=116u b=0
XR12 t12 t11 vss rsil w=0.5u l=116u b=0
XR13 t13 t12 vss rsil w=0.5u l=116u b=0
XR14 t14 t13 vss rsil w=0.5u l=116u b=0
XR15 t15 t14 vss rsil w=0.5u l=116u b=0
XR16 vrefp t15 vss rsil w=0.5u l=116u b=0

* ------------------------------------------------------------------------
* Tap decoupling
* ------------------------------------------------------------------------
* For a differential input at 0.5 V common mode the coarse capacitors pull
* equal and opposite charge from t13 and t3, t11 and t5, t9 and t7, so each of
* these pairs has one capacitor across it, which counts twice. The capacitors
* to vss take the switches' channel charge, which has the same sign on every tap.
XCD13 t13 t3  cap_cmim w=26u l=26u  $ 1 pF across
XCD11 t11 t5  cap_cmim w=20u l=20u  $ 0.6 pF across
XCG3  t3  vss cap_cmim w=40u l=40u  $ 2.4 pF, NMOS channel charge adds here
XCG5  t5  vss cap_cmim w=40u l=40u  $ 2.4 pF, as t3
XCG7  t7  vss cap_cmim w=32u l=32u  $ 1.5 pF
XCG9  t9  vss cap_cmim w=32u l=32u  $ 1.5 pF
XCG11 t11 vss cap_cmim w=32u l=32u  $ 1.5 pF
XCG12 t12 vss cap_cmim w=18u l=18u  $ 0.5 pF
XCG13 t13 vss cap_cmim w=32u l=32u  $ 1.5 pF

.ends ladder
