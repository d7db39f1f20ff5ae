* ==========================================================================
* coarse_th.spice: sampling capacitor pairs of the coarse flash
* ==========================================================================

.subckt coarse_th vinp vinn t3 t5 t7 t9 t11 t13 vcmc smp smpe hold
+ cp0 cp1 cp2 cp3 cp4 cp5 cn0 cn1 cn2 cn3 cn4 cn5 vdd vss

* ------------------------------------------------------------------------
* Control phases
* ------------------------------------------------------------------------
* The input switches close only after the top plates are clamped to vcmc,
* because a bottom plate that moves first would lift an unclamped top plate
* above vdd by up to a times the input step between two samples.
* The input switches open one delay cell after smp, because their channel
* charge, which follows the input, would otherwise land on vinp while the
* bootstrapped DAC switches are still closing.
XDLYS smpd smp vdd vss sg13g2_dlygate4sd1_1
XMED1N smped1 smpe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ two stages, 40 ps (typ delay table)
XMED1P smped1 smpe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ wp = 2 wn
XMED2N smped smped1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XMED1N
XMED2P smped smped1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ wp = 2 wn
XMNAN1 smpb smpd nand1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  $ series pair, twice the inverter width
XMNAN2 nand1 smped vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  $ as XMNAN1
XMNAP1 smpb smpd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  $ 12 PMOS gates of 8 um, 35 ps into 100 fF at twice the width (typ delay table)
XMNAP2 smpb smped vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  $ as XMNAP1
XMISN smpn smpb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u  $ 12 NMOS gates of 8 um
XMISP smpn smpb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  $ wp = 2 wn
XMIEN smpeb smpe vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ fast, so the top plates clamp ahead of the inputs
XMIEP smpeb smpe vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u  $ wp = 2 wn
XMIHN holdb hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ keeps holdb within 30 ps of hold
XMIHP holdb hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u  $ wp = 2 wn

* ------------------------------------------------------------------------
* Pair 0, threshold -80 LSB = t3 - t13
* ------------------------------------------------------------------------
* Each vinp capacitor drives cn and each vinn capacitor drives cp, so that
* cp - cn = a*((vinp - vinn) - threshold), with the threshold as below.

XCSP00 cn0 bp0 cap_cmim w=1.8u l=1.8u  $ DAC unit, three a side for 15.4 fF
XCSP01 cn0 bp0 cap_cmim w=1.8u l=1.8u
XCSP02 cn0 bp0 cap_cmim w=1.8u l=1.8u
XCFP0 cn0 vss cap_cmim w=3u l=3u  $ 14 fF, a = 0.28 with the StrongARM's 16 um pair, keeps full scale under 1.08 V
XMINP0 bp0 smpn vinp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  $ ron 62 kohm*um at vin 0.5 (slow ron table); both devices are weak near 0.55 V at slow, so the width was doubled to halve the track lag
XMIPP0 bp0 smpb vinp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  $ ron 76 kohm*um at vin 0.6 (slow ron table)
XMTNP0 cn0 smpe vcmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ cancels part of the PMOS charge injection
XMTPP0 cn0 smpeb vcmc vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ ron 10 kohm*um at vin 0.75 (slow ron table)
XMHNP0 bp0 hold t3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ ron 3.2 kohm*um at vin 0.2 (slow ron table); small, so little channel charge lands on the tap

XCSN00 cp0 bn0 cap_cmim w=1.8u l=1.8u
XCSN01 cp0 bn0 cap_cmim w=1.8u l=1.8u
XCSN02 cp0 bn0 cap_cmim w=1.8u l=1.8u
XCFN0 cp0 vss cap_cmim w=3u l=3u
XMINN0 bn0 smpn vinn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMIPN0 bn0 smpb vinn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMTNN0 cp0 smpe vcmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTPN0 cp0 smpeb vcmc vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMHPN0 bn0 holdb t13 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ ron 6.2 kohm*um at vin 0.8 (slow ron table)

* ------------------------------------------------------------------------
* Pair 1, threshold -48 LSB = t5 - t11
* ------------------------------------------------------------------------

XCSP10 cn1 bp1 cap_cmim w=1.8u l=1.8u
XCSP11 cn1 bp1 cap_cmim w=1.8u l=1.8u
XCSP12 cn1 bp1 cap_cmim w=1.8u l=1.8u
XCFP1 cn1 vss cap_cmim w=3u l=3u
XMINP1 bp1 smpn vinp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMIPP1 bp1 smpb vinp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMTNP1 cn1 smpe vcmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTPP1 cn1 smpeb vcmc vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMHNP1 bp1 hold t5 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ ron 3.2 kohm*um at vin 0.3 (slow ron table)

XCSN10 cp1 bn1 cap_cmim w=1.8u l=1.8u
XCSN11 cp1 bn1 cap_cmim w=1.8u l=1.8u
XCSN12 cp1 bn1 cap_cmim w=1.8u l=1.8u
XCFN1 cp1 vss cap_cmim w=3u l=3u
XMINN1 bn1 smpn vinn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMIPN1 bn1 smpb vinn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMTNN1 cp1 smpe vcmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTPN1 cp1 smpeb vcmc vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMHPN1 bn1 holdb t11 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ ron 14 kohm*um at vin 0.7 (slow ron table)

* ------------------------------------------------------------------------
* Pair 2, threshold -16 LSB = t7 - t9
* ------------------------------------------------------------------------

XCSP20 cn2 bp2 cap_cmim w=1.8u l=1.8u
XCSP21 cn2 bp2 cap_cmim w=1.8u l=1.8u
XCSP22 cn2 bp2 cap_cmim w=1.8u l=1.8u
XCFP2 cn2 vss cap_cmim w=3u l=3u
XMINP2 bp2 smpn vinp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMIPP2 bp2 smpb vinp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMTNP2 cn2 smpe vcmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTPP2 cn2 smpeb vcmc vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMHNP2 bp2 hold t7 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ ron 8.5 kohm*um at vin 0.4 (slow ron table)
XMHPP2 bp2 holdb t7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ helps the NMOS at the fast corner

XCSN20 cp2 bn2 cap_cmim w=1.8u l=1.8u
XCSN21 cp2 bn2 cap_cmim w=1.8u l=1.8u
XCSN22 cp2 bn2 cap_cmim w=1.8u l=1.8u
XCFN2 cp2 vss cap_cmim w=3u l=3u
XMINN2 bn2 smpn vinn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMIPN2 bn2 smpb vinn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMTNN2 cp2 smpe vcmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTPN2 cp2 smpeb vcmc vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMHNN2 bn2 hold t9 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ ron 62 kohm*um at vin 0.5 (slow ron table)
XMHPN2 bn2 holdb t9 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ ron 76 kohm*um at vin 0.6 (slow ron table)

* ------------------------------------------------------------------------
* Pair 3, threshold +16 LSB = t9 - t7
* ------------------------------------------------------------------------

XCSP30 cn3 bp3 cap_cmim w=1.8u l=1.8u
XCSP31 cn3 bp3 cap_cmim w=1.8u l=1.8u
XCSP32 cn3 bp3 cap_cmim w=1.8u l=1.8u
XCFP3 cn3 vss cap_cmim w=3u l=3u
XMINP3 bp3 smpn vinp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMIPP3 bp3 smpb vinp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMTNP3 cn3 smpe vcmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTPP3 cn3 smpeb vcmc vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMHNP3 bp3 hold t9 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHPP3 bp3 holdb t9 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

XCSN30 cp3 bn3 cap_cmim w=1.8u l=1.8u
XCSN31 cp3 bn3 cap_cmim w=1.8u l=1.8u
XCSN32 cp3 bn3 cap_cmim w=1.8u l=1.8u
XCFN3 cp3 vss cap_cmim w=3u l=3u
XMINN3 bn3 smpn vinn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMIPN3 bn3 smpb vinn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMTNN3 cp3 smpe vcmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTPN3 cp3 smpeb vcmc vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMHNN3 bn3 hold t7 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHPN3 bn3 holdb t7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------
* Pair 4, threshold +48 LSB = t11 - t5
* ------------------------------------------------------------------------

XCSP40 cn4 bp4 cap_cmim w=1.8u l=1.8u
XCSP41 cn4 bp4 cap_cmim w=1.8u l=1.8u
XCSP42 cn4 bp4 cap_cmim w=1.8u l=1.8u
XCFP4 cn4 vss cap_cmim w=3u l=3u
XMINP4 bp4 smpn vinp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMIPP4 bp4 smpb vinp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMTNP4 cn4 smpe vcmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTPP4 cn4 smpeb vcmc vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMHPP4 bp4 holdb t11 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

XCSN40 cp4 bn4 cap_cmim w=1.8u l=1.8u
XCSN41 cp4 bn4 cap_cmim w=1.8u l=1.8u
XCSN42 cp4 bn4 cap_cmim w=1.8u l=1.8u
XCFN4 cp4 vss cap_cmim w=3u l=3u
XMINN4 bn4 smpn vinn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMIPN4 bn4 smpb vinn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMTNN4 cp4 smpe vcmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTPN4 cp4 smpeb vcmc vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMHNN4 bn4 hold t5 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------
* Pair 5, threshold +80 LSB = t13 - t3
* ------------------------------------------------------------------------

XCSP50 cn5 bp5 cap_cmim w=1.8u l=1.8u
XCSP51 cn5 bp5 cap_cmim w=1.8u l=1.8u
XCSP52 cn5 bp5 cap_cmim w=1.8u l=1.8u
XCFP5 cn5 vss cap_cmim w=3u l=3u
XMINP5 bp5 smpn vinp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMIPP5 bp5 smpb vinp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMTNP5 cn5 smpe vcmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTPP5 cn5 smpeb vcmc vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMHPP5 bp5 holdb t13 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

XCSN50 cp5 bn5 cap_cmim w=1.8u l=1.8u
XCSN51 cp5 bn5 cap_cmim w=1.8u l=1.8u
XCSN52 cp5 bn5 cap_cmim w=1.8u l=1.8u
XCFN5 cp5 vss cap_cmim w=3u l=3u
XMINN5 bn5 smpn vinn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMIPN5 bn5 smpb vinn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMTNN5 cp5 smpe vcmc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTPN5 cp5 smpeb vcmc vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMHNN5 bn5 hold t3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

.ends coarse_th
