* ==========================================================================
* strongarm.spice: coarse StrongARM comparator, NMOS input pair
* ==========================================================================

.subckt strongarm inp inn clk outp outn vdd vss

* clocked tail
XM0  tail clk vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ ron 700 ohm*um at vin 0 (typ ron table), 350 ohm; less current lets the pair integrate longer before the latch

* input pair
XM1  a1   inp tail vss sg13_lv_nmos w=16u  l=0.5u  ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 8 um2, 1.95 mV sigma of the pair; gm/ID 7.6 at vgs 0.52, L 0.5 (typ table) as the tail drops 0.23 V
XM2  a2   inn tail vss sg13_lv_nmos w=16u  l=0.5u  ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ matched to XM1

* integration load
* Gate capacitors on a1 and a2 stretch the integration phase, so the latch
* NMOS offset reaches the input at 0.30 of its value instead of 0.45.
XMC1 vss  a1   vss  vss sg13_lv_nmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ 11 fF at vgs 1.2, L 1 (typ table, 11.2 fF/um)
XMC2 vss  a2   vss  vss sg13_lv_nmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ matched to XMC1

* cross-coupled latch
XM3  o1   o2  a1   vss sg13_lv_nmos w=4u   l=0.3u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ ft 8.9 GHz at vgs 0.5, L 0.3 (typ table); 1.2 um2, 3.6 mV sigma a device
XM4  o2   o1  a2   vss sg13_lv_nmos w=4u   l=0.3u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ matched to XM3
XM5  o1   o2  vdd  vdd sg13_lv_pmos w=2u   l=0.2u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ pull-up of the latch, gm/ID 10 at vsg 0.55, L 0.2 (typ table)
XM6  o2   o1  vdd  vdd sg13_lv_pmos w=2u   l=0.2u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ matched to XM5

* precharge to vdd in reset
XM7  o1   clk vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ ron 2.6 kohm*um at vin 1.0 (typ ron table), 2.6 kohm in a 1.25 ns reset
XM8  o2   clk vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ as XM7
XM9  a1   clk vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ clears a1 so no decision is remembered
XM10 a2   clk vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ as XM9

* output inverters
XM11 outp o1  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ wn 0.5 into 5 fF, 40 ps (typ delay table)
XM12 outp o1  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ wp = 2 wn
XM13 outn o2  vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ as XM11
XM14 outn o2  vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ as XM12

.ends strongarm
