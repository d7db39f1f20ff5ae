* ==========================================================================
* finecmp.spice: fine comparator, PMOS pair and AC-coupled latch
* ==========================================================================

.subckt finecmp inp inn clk vbp outp outn vdd vss

* clock inverter
XM0  clkb clk  vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ 30 ps into 5 fF (typ delay table)
XM1  clkb clk  vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ wp = 2 wn

* tail source, never switched
* A switched tail dumped the charge of its drain into d1/d2 at each clock
* edge, by an amount that followed the common mode, and the latch decided
* within that step. The tail now runs through reset, when XM6/XM7 sink it.
XM2  s    vbp  vdd  vdd sg13_lv_pmos w=20u  l=2u    ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u $ 37.5 uA at typ (tb/blocks/bias.sp), 2.5 times the 8u/2u bias diode; 20u rather than 16u for the slow decision; gm/ID 11 at vsg 0.5, L 1.0 (typ table)

* input pair, wells tied to the common source
XM4  d1   inp  s    s   sg13_lv_pmos w=3u   l=0.3u  ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u  $ 0.9 um2, 3.3 mV sigma from threshold mismatch; gm/ID 10 at 4.2 uA/um, vsg 0.54, L 0.3 (typ table)
XM5  d2   inn  s    s   sg13_lv_pmos w=3u   l=0.3u  ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u  $ matched to XM4

* integrating nodes, held at vss in reset
XM6  d1   clkb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ ron 700 ohm*um at vin 0 (typ ron table), 18 mV at the 12.5 uA of the pair
XM7  d2   clkb vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ as XM6

* coupling to the latch gates
* The latch gates start from vpre, just under an NMOS threshold, and not from
* the drain level, so the latch fires after a drain swing of 0.2 to 0.3 V
* while the pair is still saturated at -0.02 V common mode.
XC1  d1   g1   cap_cmim w=7.3u l=7.3u                                                        $ 80 fF, four times the latch gate, so 0.8 of the drain swing reaches it
XC2  d2   g2   cap_cmim w=7.3u l=7.3u                                                        $ matched to XC1

* latch gate pre-bias, in reset
XM22 g1   clkb vpre vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ ron 1.0 kohm*um at vin 0.2 (typ ron table); minimum for little injected charge
XM23 g2   clkb vpre vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ matched to XM22

* pre-bias replica
* vpre follows the NMOS threshold over corners: 0.20 V at typ, 0.30 V at
* slow and 0.10 V at fast.
XM24 vpre vbp  vdd  vdd sg13_lv_pmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ 0.6 uA, 1/40 of the tail
XM25 vpre vpre vss  vss sg13_lv_nmos w=24u  l=0.3u  ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 0.026 uA/um, under the 0.05 uA/um of vgs 0.2, L 0.3 (typ table)
XM26 vdd  vpre vdd  vdd sg13_lv_pmos w=10u  l=2u    ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u $ 180 fF decoupling, 9 fF/um2 near vsg 0.95, L 1.0 (typ table)

* latch
XM8  x1   g1   vss  vss sg13_lv_nmos w=8u   l=0.3u  ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 2.4 um2 for 3.5 mV threshold sigma; 0.05 uA/um at vgs 0.2 in reset, 5.4 uA/um at 0.4, cgg 2.5 fF/um, L 0.3 (typ table)
XM9  x2   g2   vss  vss sg13_lv_nmos w=8u   l=0.3u  ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ matched to XM8
XM10 o1   o2   x1   vss sg13_lv_nmos w=2u   l=0.3u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ 0.6 um2 against mismatch; ft 13 GHz at vgs 0.6, L 0.3 (typ table)
XM11 o2   o1   x2   vss sg13_lv_nmos w=2u   l=0.3u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ matched to XM10
XM12 o1   o2   vdd  vdd sg13_lv_pmos w=2u   l=0.3u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ holds the winning side at vdd; 0.6 um2 as XM10
XM13 o2   o1   vdd  vdd sg13_lv_pmos w=2u   l=0.3u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ matched to XM12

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
