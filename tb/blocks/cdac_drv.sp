cdac_drv settling testbench
* ==========================================================================
* cdac_drv.sp: P-side DAC residue 1.2 ns after each switch edge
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

* decoupling
Xdecap_ref vrefp vrefn decap_ref
Xdecap_vdd vdd   vss   decap_vdd

* switch bits, 100 ps edges through 50 ohm
* 2 ns: three thermometer groups (96 units); 32 ns: back to vrefp;
* 62 ns: one thermometer group; 92 ns: 16 units; 122 ns: 8 units
Vt     t_src   0 PWL(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0)
Vt1    t1_src  0 PWL(0 0 2n 0 2.1n {vdd} 32n {vdd} 32.1n 0 62n 0 62.1n {vdd})
V16    b16_src 0 PWL(0 0 92n 0 92.1n {vdd})
V8     b8_src  0 PWL(0 0 122n 0 122.1n {vdd})
Rt     t_src   t_in   50
Rt1    t1_src  t1_in  50
R16    b16_src b16_in 50
R8     b8_src  b8_in  50

* controller-side buffers, as in the top level
Xbuf_t1 in_t1 t1_in  vdd vss sg13g2_buf_2
Xbuf_t2 in_t2 t_in   vdd vss sg13g2_buf_2
Xbuf_t3 in_t3 t_in   vdd vss sg13g2_buf_2
Xbuf_16 in_16 b16_in vdd vss sg13g2_buf_2
Xbuf_8  in_8  b8_in  vdd vss sg13g2_buf_2
Xbuf_4  in_4  vss    vdd vss sg13g2_buf_2
Xbuf_2  in_2  vss    vdd vss sg13g2_buf_2
Xbuf_1  in_1  vss    vdd vss sg13g2_buf_2

* drivers and the DAC they load
Xdrv in_t1 in_t2 in_t3 in_16 in_8 in_4 in_2 in_1
+ b_t1 b_t2 b_t3 b16 b8 b4 b2 b1 vrefp vrefn vss cdac_drv
Xdac top b_t1 b_t2 b_t3 b16 b8 b4 b2 b1 vrefp cdac

* top plate: held charge from a 0.95 V sample, fine comparator gate (8 fF)
Rtop  top top_dc 1T
Vtop  top_dc 0 0.95
Cfine top 0 8f

.control
set num_threads=1
save top t_in t1_in b16_in b8_in vdd vrefp vrefn
tran 5p 150n

* ---------------------------------------------------------------------------
* Residue of each step
* ---------------------------------------------------------------------------
* One side is benched, and its LSB is taken as half the differential LSB
* (3.906 mV).
let half   = v(vdd)[0] / 2
let lsb_mv = 7.8125 / 2
let worst  = -1
let ok     = 1
compose final  values 30e-9 90e-9 120e-9 150e-9
let residue = vector(4)

let k = 0
while k < 4
  let m_edge  = -1
  let m_early = -1
  let m_final = -1
  if k = 0
    meas tran m_edge when v(t_in)=$&half rise=1
  end
  if k = 1
    meas tran m_edge when v(t1_in)=$&half rise=2
  end
  if k = 2
    meas tran m_edge when v(b16_in)=$&half rise=1
  end
  if k = 3
    meas tran m_edge when v(b8_in)=$&half rise=1
  end
  let t_early = m_edge + 1.2e-9
  let t_final = final[k]
  meas tran m_early find v(top) at=$&t_early
  meas tran m_final find v(top) at=$&t_final
  if m_edge < 0 | m_early < 0 | m_final < 0
    let ok = 0
  end
  let residue[k] = abs(m_early - m_final) * 1e3 / lsb_mv
  if residue[k] > worst
    let worst = residue[k]
  end
  let k = k + 1
end

if ok = 0
  let worst = 99
end
let residue_96 = residue[0]
let residue_32 = residue[1]
let residue_16 = residue[2]
let residue_8  = residue[3]
let residue_mv = worst * lsb_mv
echo residue_96_lsb = $&residue_96
echo residue_32_lsb = $&residue_32
echo residue_16_lsb = $&residue_16
echo residue_8_lsb = $&residue_8
echo residue_lsb = $&worst
echo residue_mv = $&residue_mv
.endc
.end
