bias: tail current in both lp states and supply rejection at 7 MHz
* ==========================================================================
* bias.sp: tail current, lp ratio and tail PSRR
* ==========================================================================

* --------------------------------------------------------------------------
* Supply through the package, 1 V AC for the rejection run
* --------------------------------------------------------------------------
vsup  vpin  0     dc {vdd} ac 1
rpkg  vpin  vpk   0.2
lpkg  vpk   vddi  2n

* --------------------------------------------------------------------------
* Tail replica: finecmp tail, always on, pair at 0.15 V
* --------------------------------------------------------------------------
.subckt tailrep vbp vdd vcm ia
xm2 s    vbp vdd  vdd sg13_lv_pmos w=20u l=2u    ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
xm4 ia   vcm s    s   sg13_lv_pmos w=3u  l=0.3u  ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xm5 ia   vcm s    s   sg13_lv_pmos w=3u  l=0.3u  ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
.ends tailrep

vcm   vcm   0     0.15

* --------------------------------------------------------------------------
* Full speed: lp low
* --------------------------------------------------------------------------
vib0  vddi  vb0   0
xb0   0     0     vbp0  vb0  0 bias
xf0   vcm   vcm   0 vbp0 op0 on0 vddi 0 finecmp
vg0   vbp0  g0    dc 0 ac 0
xr0   g0    vddi  vcm  ia0 tailrep
vam0  ia0   0     0

* --------------------------------------------------------------------------
* Low power: lp high
* --------------------------------------------------------------------------
vib1  vddi  vb1   0
xb1   vddi  0     vbp1  vb1  0 bias
xf1   vcm   vcm   0 vbp1 op1 on1 vddi 0 finecmp
vg1   vbp1  g1    dc 0 ac 0
xr1   g1    vddi  vcm  ia1 tailrep
vam1  ia1   0     0

.control
set num_threads=1
op
let vsupply = v(vddi)
let itail = i(vam0)*1e6
let itail_lp = i(vam1)*1e6
let ratio = i(vam1)/i(vam0)
let ibias = i(vib0)*1e6
let ibias_lp = i(vib1)*1e6
let vbp = v(vbp0)
let vbp_lp = v(vbp1)
echo "itail_ua = $&itail"
echo "itail_lp_ua = $&itail_lp"
echo "lp_ratio = $&ratio"
echo "ibias_ua = $&ibias"
echo "ibias_lp_ua = $&ibias_lp"
echo "vbp_v = $&vbp"
echo "vbp_lp_v = $&vbp_lp"

* supply to tail current, then vbp to tail current with the supply quiet
ac lin 1 7meg 7meg
let rip = abs(v(vddi))
let isup0 = abs(i(vam0))
let isup1 = abs(i(vam1))
alter vsup ac = 0
alter vg0 ac = 1
alter vg1 ac = 1
ac lin 1 7meg 7meg

* rejection as the tail's own gain from vbp over its gain from the die supply
let psrr = 20*log10(abs(i(vam0))*ac1.rip/ac1.isup0)
let psrr_lp = 20*log10(abs(i(vam1))*ac1.rip/ac1.isup1)
let sens = (ac1.isup0/abs(op1.itail*1e-6))/(ac1.rip/op1.vsupply)
echo "psrr_db = $&psrr"
echo "psrr_lp_db = $&psrr_lp"
echo "itail_supply_sensitivity = $&sens"
.endc
.end
