* ==========================================================================
* decap_vdd.spice: damped MOS decoupling between vdd and vss
* ==========================================================================
.subckt decap_vdd p n

* NMOS in inversion, gate on vdd and channel and body on vss. Each device is
* 20 x 2 um in two fingers, 0.51 pF at vgs 1.2 V (typ). m is used because the
* decap's mismatch is of no concern.

* direct part, 56 pF
XC_direct n p n n sg13_lv_nmos w=20u l=2u ng=2 m=110 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ half of the 112 pF

* damped part, 56 pF behind 5.9 ohm, sqrt(L/C) of 2 x 2 nH over 112 pF
XR_damp   p damp n rsil w=10u l=7.1u b=0 $ 7 ohm/sq x 0.71 plus 0.9 ohm of heads, 5.9 ohm
XC_damped n damp n n sg13_lv_nmos w=20u l=2u ng=2 m=110 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ other half
.ends decap_vdd
