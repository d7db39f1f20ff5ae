* ==========================================================================
* cdac_drv.spice: bottom-plate inverters of one DAC side
* ==========================================================================
.subckt cdac_drv in_t1 in_t2 in_t3 in_16 in_8 in_4 in_2 in_1
+ b_t1 b_t2 b_t3 b16 b8 b4 b2 b1 vrefp vrefn vss

* Widths scale with the group, so every group has about the same time
* constant (30 to 40 ps at the slow corner) on either rail. The PMOS devices
* are sized like the NMOS because a group held on vrefp is kicked down with
* the top plate whenever another group switches, and its recovery sets the
* residue. Loads are the effective ones, a group in series with the rest of
* the array.

* thermometer groups, 32 units, 124 fF
XN_t1 b_t1 in_t1 vrefn vss   sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p  ad=0.76p  ps=9.36u pd=4.76u $ 213 ohm, ron 852 ohm*um at vin 0 (slow table)
XP_t1 b_t1 in_t1 vrefp vrefp sg13_lv_pmos w=10u  l=0.13u ng=4 as=2.65p  ad=1.9p   ps=17.12u pd=11.52u $ 287 ohm, ron 2871 ohm*um at vin 1.0 (slow table)
XN_t2 b_t2 in_t2 vrefn vss   sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p  ad=0.76p  ps=9.36u pd=4.76u $ as XN_t1
XP_t2 b_t2 in_t2 vrefp vrefp sg13_lv_pmos w=10u  l=0.13u ng=4 as=2.65p  ad=1.9p   ps=17.12u pd=11.52u $ as XP_t1
XN_t3 b_t3 in_t3 vrefn vss   sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p  ad=0.76p  ps=9.36u pd=4.76u $ as XN_t1
XP_t3 b_t3 in_t3 vrefp vrefp sg13_lv_pmos w=10u  l=0.13u ng=4 as=2.65p  ad=1.9p   ps=17.12u pd=11.52u $ as XP_t1

* binary groups, 72, 36, 18, 10 and 5 fF
XN_16 b16  in_16 vrefn vss   sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ 426 ohm, half of a thermometer group
XP_16 b16  in_16 vrefp vrefp sg13_lv_pmos w=5u    l=0.13u ng=2 as=1.7p   ad=0.95p  ps=11.36u pd=5.76u $ 574 ohm, half of a thermometer group
XN_8  b8   in_8  vrefn vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 852 ohm, ron at vin 0 (slow table)
XP_8  b8   in_8  vrefp vrefp sg13_lv_pmos w=2.5u  l=0.13u ng=1 as=0.85p  ad=0.85p  ps=5.68u pd=5.68u $ 1.15 kohm, ron at vin 1.0 (slow table)
XN_4  b4   in_4  vrefn vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ 1.7 kohm, ron at vin 0 (slow table)
XP_4  b4   in_4  vrefp vrefp sg13_lv_pmos w=1.25u l=0.13u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ 2.3 kohm, ron at vin 1.0 (slow table)
XN_2  b2   in_2  vrefn vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2.8 kohm, ron at vin 0 (slow table)
XP_2  b2   in_2  vrefp vrefp sg13_lv_pmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ 4.4 kohm, ron at vin 1.0 (slow table)
XN_1  b1   in_1  vrefn vss   sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ minimum width, 5.7 kohm (slow table); drawn with 0.3 um contact ends
XP_1  b1   in_1  vrefp vrefp sg13_lv_pmos w=0.32u l=0.13u ng=1 as=0.109p ad=0.109p ps=1.32u pd=1.32u $ 9 kohm, ron at vin 1.0 (slow table)
.ends cdac_drv
