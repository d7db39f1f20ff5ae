* ==========================================================================
* decap_ref.spice: damped MOS decoupling between vrefp and vrefn
* ==========================================================================
.subckt decap_ref p n

* PMOS in inversion (gate on n, channel and well on p), so the well needs no
* substrate tie and the cell has only its two ports. Each device is 20 x 2 um
* in two fingers, 0.49 pF at vsg 1.0 V (typ). m is used because the decap's
* mismatch is of no concern. The quasi-static PSP model shows no channel
* resistance. l is held at 2 um so that the real one (about 350 ohm a finger,
* 85 ps against its 0.25 pF) puts the corner near 1.9 GHz, far above the
* package resonance.

* direct part, 148 pF
XC_direct p n p p sg13_lv_pmos w=20u l=2u ng=2 m=300 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ half of the 296 pF, carries the fast charge

* damped part, 148 pF behind 3.5 ohm
* The series rsil is sqrt(L/C) of the package loop (2 x 2 nH over 296 pF), so
* the package resonance near 150 MHz is damped instead of ringing for 20 ns.
XR_damp   p damp n rsil w=10u l=3.7u b=0 $ 7 ohm/sq x 0.37 plus 0.9 ohm of heads, 3.5 ohm
XC_damped damp n damp damp sg13_lv_pmos w=20u l=2u ng=2 m=300 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ other half
.ends decap_ref
