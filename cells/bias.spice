* ==========================================================================
* bias.spice: constant-gm reference for the fine comparator tail
* ==========================================================================

.subckt bias lp settle vbp vdd vss

* beta multiplier, K = 4
XM1  na   na   vss  vss sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ 2 uA unit; gm/ID 20 near vgs 0.35, L 1.0 (typ table)
XM2  nb   na   nr   vss sg13_lv_nmos w=8u   l=1u    ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ K = 4 against XM1, n Vt ln 4 across XR1
XM3  nb   nb   vdd  vdd sg13_lv_pmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ gm/ID 14 at vsg 0.45, L 1.0 (typ table)
XM4  na   nb   vdd  vdd sg13_lv_pmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ matched to XM3
XR1  nr   vss  vss rppd w=0.5u l=46u b=0                                                      $ 24 kohm, 2 uA at 48 mV

* start-up
XM5  su   vss  vdd  vdd sg13_lv_pmos w=0.3u l=10u   ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, well under 1 uA
XM6  su   na   vss  vss sg13_lv_nmos w=2u   l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ 5.8 uA/um at vgs 0.4, L 0.5 (typ table), holds su low once running
XM7  nb   su   vss  vss sg13_lv_nmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ pulls nb low while na is at zero

* lp select
XM8  lpb  lp   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ minimum inverter
XM9  lpb  lp   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ wp = 2 wn

* cascode bias, about 0.6 V above vss
XM22 nc   nb   vdd  vdd sg13_lv_pmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ copy of XM3, 2 uA
XM23 nc   nc   vss  vss sg13_lv_nmos w=0.5u l=4u    ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ long diode, vgs near 0.6 at 2 uA

* output mirror, five unit fingers, four of them off with lp
* The fingers sit in weak inversion, where drain-induced barrier lowering makes them follow vdd, so they are cascoded.
XM10 x1   na   s1   vss sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ copy of XM1
XM11 x2   na   s2   vss sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ copy of XM1
XM12 x3   na   s3   vss sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ copy of XM1
XM13 x4   na   s4   vss sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ copy of XM1
XM14 x5   na   s5   vss sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ copy of XM1
XM15 s1   vdd  vss  vss sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ always on, matches the switched fingers
XM16 s2   lpb  vss  vss sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ ron 700 ohm*um at vin 0 (typ ron table), 0.4 mV drop
XM17 s3   lpb  vss  vss sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ as XM16
XM18 s4   lpb  vss  vss sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ as XM16
XM19 s5   lpb  vss  vss sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ as XM16
XM24 vd   nc   x1   vss sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ cascode, gm/ID 22 at vgs 0.3, L 0.5 (typ table)
XM25 vd   nc   x2   vss sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ as XM24
XM26 vd   nc   x3   vss sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ as XM24
XM27 vd   nc   x4   vss sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ as XM24
XM28 vd   nc   x5   vss sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ as XM24

* diode, half the finecmp tail
XM20 vd   vd   vdd  vdd sg13_lv_pmos w=8u   l=2u    ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ tail is 16u/2u, so 2:1 on the mirror current

* low-pass to vdd
* The core's current moves with vdd, so vbp is tied to vdd above 1 MHz instead. The filter
* alone settles with 150 ns, so settle shorts it after reset and around an lp change.
XR2  vd   vbp  vss rppd w=0.5u l=190u b=0                                                      $ 100 kohm

* filter bypass
* vbp sits 0.5 to 0.6 V below vdd, where neither switch type is strong at the slow corner, so
* both are used and made wide.
XM29 setb settle vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ minimum inverter
XM30 setb settle vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ wp = 2 wn
XM31 vd   settle vbp  vss sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 7.8 kohm at vin 0.5 (slow ron table)
XM32 vd   setb   vbp  vdd sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 1 kohm at vin 0.7 (typ ron table)
XM21 vdd  vbp  vdd  vdd sg13_lv_pmos w=20u  l=8u    ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u $ 1.5 pF in inversion, 9 fF/um2 (typ table cgg at L 1.0)

.ends bias
