* ==========================================================================
* bootstrap.spice: bootstrapped NMOS sampling switch, one side
* ==========================================================================

.subckt bootstrap vin vout smp vdd vss

* Sampling switch
XMS    vout gate vin vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u  $ ron 700 ohm*um at vin 0 (typ ron table), 44 ohm against 0.7 pF

* Boost capacitor and its charging path
XCB    top bot cap_cmim w=16u l=16u  $ 390 fF, ten times the gate load, so the boost is 0.9 vdd
XMCHG  top gate vdd top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ recharges the boost capacitor in the 35 ns hold
XMBOT  bot bdis vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  $ holds bot at vss while the gate rises, so bot does not dip below vss

* Track path
XMIN   bot gate vin vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u  $ ron 700 ohm*um (typ ron table), 175 ohm onto the boost capacitor
XMTG   gate pg top top sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u  $ gm/ID 10 at vgs 0.6 (typ table), charges 40 fF of gate in 50 ps
XMPG1  pg gate bot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum, drives only the gate of XMTG
XMPG2  pg smp bot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum, starts XMTG before the gate is up
XMPGH  pg smp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum, turns XMTG off in hold

* Gate discharge
XMOFF1 gate vdd mid vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u  $ gate at vdd keeps XMOFF2 within vdd
XMOFF2 mid smpb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u  $ ron 700 ohm*um (typ ron table), discharges the gate in 60 ps

* Clock phases
* XMBOT releases bot about 100 ps after the track phase starts and grips it
* again 100 ps after the hold phase starts, once the gate is low. Releasing it
* at once let bot dip below vss and put 1.3 V across XMPG2.
XMI1N  smpb smp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ wn 0.5 into 5 fF, 40 ps (typ delay table)
XMI1P  smpb smp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ wp = 2 wn
XMD1N  dly1 smp vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ L 0.3 for about 60 ps a stage
XMD1P  dly1 smp vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ wp = 2 wn
XMD2N  dly2 dly1 vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XMD1N
XMD2P  dly2 dly1 vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ wp = 2 wn
XMD3N  bdis dly2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ wn 1 into 10 fF of XMBOT gate (typ delay table)
XMD3P  bdis dly2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ wp = 2 wn

.ends bootstrap
