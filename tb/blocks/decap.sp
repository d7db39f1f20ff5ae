decap_ref and decap_vdd ring-down testbench
* ==========================================================================
* decap.sp: reference and supply decoupling behind the package
* ==========================================================================

* package, 0.2 ohm + 2 nH in every lead
Vrefp_pin refp_pin 0 {vrefp}
Lrefp     refp_pin refp_l 2n
Rrefp     refp_l   vrefp  0.2
Vrefn_pin refn_pin 0 {vrefn}
Lrefn     refn_pin refn_l 2n
Rrefn     refn_l   vrefn  0.2
Vdd_pin   vdd_pin  0 {vdd}
Ldd       vdd_pin  vdd_l  2n
Rdd       vdd_l    vdd    0.2
Vss_pin   vss_pin  0 0
Lss       vss_pin  vss_l  2n
Rss       vss_l    vss    0.2

* devices under test
Xref vrefp vrefn decap_ref
Xsup vdd   vss   decap_vdd

* k = 3 thermometer step, 118 fC in 200 ps (590 uA over a 150 ps flat top)
Iref vrefp vrefn PULSE(0 590u 5n 50p 50p 150p 1)
Isup vdd   vss   PULSE(0 590u 5n 50p 50p 150p 1)

* capacitance probes, a second copy of each cell on a stiff source
Vcref cref 0 {vrefp} AC 1
Xcref cref 0 decap_ref
Vcsup csup 0 {vdd} AC 1
Xcsup csup 0 decap_vdd

.control
set num_threads=1
save vrefp vrefn vdd vss i(vcref) i(vcsup)

* ---------------------------------------------------------------------------
* Capacitance at 10 MHz
* ---------------------------------------------------------------------------
ac lin 1 10meg 10meg
let decap_ref_pf = abs(imag(i(vcref))) / (2*pi*10e6) * 1e12
let decap_vdd_pf = abs(imag(i(vcsup))) / (2*pi*10e6) * 1e12
set decap_ref_pf = $&decap_ref_pf
set decap_vdd_pf = $&decap_vdd_pf

* ---------------------------------------------------------------------------
* Ring-down after the step
* ---------------------------------------------------------------------------
tran 5p 40n
let dref = abs(v(vrefp) - v(vrefn) - (v(vrefp)[0] - v(vrefn)[0])) * 1e3
let dsup = abs(v(vdd) - v(vss) - (v(vdd)[0] - v(vss)[0])) * 1e3
let m_ref_peak = -1
let m_ref_tpk  = -1
let m_sup_peak = -1
let m_sup_tpk  = -1
meas tran m_ref_peak max dref from=5n to=20n
meas tran m_sup_peak max dsup from=5n to=20n

* the peak instant, taken where the deviation first reaches 99 % of the peak
let ref_level = 0.99 * m_ref_peak
let sup_level = 0.99 * m_sup_peak
meas tran m_ref_tpk when dref=$&ref_level cross=1
meas tran m_sup_tpk when dsup=$&sup_level cross=1
let t_ref = m_ref_tpk + 5n
let t_sup = m_sup_tpk + 5n
let m_ref_late = -1
let m_sup_late = -1
meas tran m_ref_late max dref from=$&t_ref to=40n
meas tran m_sup_late max dsup from=$&t_sup to=40n

echo decap_ref_pf = $decap_ref_pf
echo decap_vdd_pf = $decap_vdd_pf
echo ref_peak_mv = $&m_ref_peak
echo ref_5ns_mv = $&m_ref_late
echo vdd_peak_mv = $&m_sup_peak
echo vdd_5ns_mv = $&m_sup_late
.endc
.end
