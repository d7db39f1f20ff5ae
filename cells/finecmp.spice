* ==========================================================================
* finecmp.spice: fine comparator, PMOS input pair with tail source
* ==========================================================================

.subckt finecmp inp inn clk vbp outp outn vdd vss

* clock inverter
XM0  clkb clk  vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ 30 ps into 5 fF (typ delay table)
XM1  clkb clk  vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ wp = 2 wn

* tail source and clock switch
XM2  tail vbp  vdd  vdd sg13_lv_pmos w=16u  l=2u    ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ twice the bias diode; long for supply rejection, gm/ID 11 at vsg 0.5, L 1.0 (typ table)
XM3  s    clkb tail vdd sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ low drop to keep headroom at 0.30 V common mode

* input pair, wells tied to the common source
XM4  d1   inp  s    s   sg13_lv_pmos w=3u   l=0.3u  ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u  $ 0.9 um2, 3.3 mV sigma from threshold mismatch; gm/ID 12 at vsg 0.5, L 0.3 (typ table)
XM5  d2   inn  s    s   sg13_lv_pmos w=3u   l=0.3u  ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u  $ matched to XM4

* integrating nodes, discharged in reset
XM6  d1   clkb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ ron 700 ohm*um at vin 0 (typ ron table)
XM7  d2   clkb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ as XM6

* latch, driven only through the integrating nodes
* The latch has no tail of its own. Its input devices stay off until d1/d2
* rise past an NMOS threshold, so it cannot regenerate before the input pair
* has integrated, and their gates load d1/d2 in place of an added capacitor.
XM8  x1   d1   vss  vss sg13_lv_nmos w=4u   l=0.3u  ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u  $ 1.2 um2 for 5 mV threshold sigma; 5.4 uA/um at vgs 0.4, cgg 2.5 fF/um, L 0.3 (typ table)
XM9  x2   d2   vss  vss sg13_lv_nmos w=4u   l=0.3u  ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u  $ matched to XM8
XM10 o1   o2   x1   vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ ft 21 GHz at vgs 0.6, L 0.13 (typ table)
XM11 o2   o1   x2   vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ matched to XM10
XM12 o1   o2   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ holds the winning side at vdd
XM13 o2   o1   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ matched to XM12

* latch reset, inner nodes too so that no decision is remembered
XM14 o1   clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ ron 2.6 kohm*um at vin 1.0 (typ ron table)
XM15 o2   clk  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ as XM14
XM16 x1   clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ minimum, 2.5 ns to settle
XM17 x2   clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ as XM16

* output inverters
XM18 outp o2   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ wn 0.5 into 5 fF, 40 ps (typ delay table)
XM19 outp o2   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ wp = 2 wn
XM20 outn o1   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ as XM18
XM21 outn o1   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ as XM19

.ends finecmp
