startup: fine comparator tail current after a supply ramp
* ==========================================================================
* startup.sp: bias start-up against its forced operating point
* ==========================================================================

.option method=gear reltol=1e-4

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
* Ramped copy: 0 to vdd in 1 us through the package
* --------------------------------------------------------------------------
vramp vpin1 0     pwl(0 0 1u {vdd})
rpk1  vpin1 vpk1  0.2
lpk1  vpk1  vdd1  2n
xb1   0     0     vbp1  vdd1 0 bias
xf1   vcm   vcm   0 vbp1 op1 on1 vdd1 0 finecmp
xr1   vbp1  vdd1  vcm  ia1 tailrep
vam1  ia1   0     0

* --------------------------------------------------------------------------
* Reference copy: steady supply, operating point steered by nodeset
* --------------------------------------------------------------------------
vstdy vpin2 0     {vdd}
rpk2  vpin2 vpk2  0.2
lpk2  vpk2  vdd2  2n
xb2   0     0     vbp2  vdd2 0 bias
xf2   vcm   vcm   0 vbp2 op2 on2 vdd2 0 finecmp
xr2   vbp2  vdd2  vcm  ia2 tailrep
vam2  ia2   0     0
.nodeset v(xb2.na)=0.35 v(xb2.nb)={vdd-0.5} v(xb2.vd)={vdd-0.65} v(vbp2)={vdd-0.65} v(xb2.su)=0

.control
set num_threads=1
save vam1#branch vam2#branch
tran 1n 3u
let iramp = -1
let iref = -1
meas tran iramp find i(vam1) at=3u
meas tran iref find i(vam2) at=3u
let failed = 0
if iramp = -1 or iref = -1
  let failed = 1
end
let ratio = iramp/iref
let iua = iramp*1e6
let iref_ua = iref*1e6
echo "ibias_ratio = $&ratio"
echo "ibias_ua = $&iua"
echo "ibias_ref_ua = $&iref_ua"
echo "failed_meas = $&failed"
.endc
.end
