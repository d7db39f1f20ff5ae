cdac group ratio and top-plate parasitic testbench
* ==========================================================================
* cdac_ratio.sp: group capacitance against its share, top-plate parasitic
* ==========================================================================

* top plate held at mid-supply; its current gives each group's capacitance
Vtop    top_src 0 {vrefp / 2} AC 0
Rtop    top_src top 50

* bottom plates, one source a group, driven one at a time
Vb_t1   b_t1_src  0 {vrefp / 2} AC 0
Vb_t2   b_t2_src  0 {vrefp / 2} AC 0
Vb_t3   b_t3_src  0 {vrefp / 2} AC 0
Vb16    b16_src   0 {vrefp / 2} AC 0
Vb8     b8_src    0 {vrefp / 2} AC 0
Vb4     b4_src    0 {vrefp / 2} AC 0
Vb2     b2_src    0 {vrefp / 2} AC 0
Vb1     b1_src    0 {vrefp / 2} AC 0
Vrefp   vrefp_src 0 {vrefp}     AC 0
Rb_t1   b_t1_src  b_t1  50
Rb_t2   b_t2_src  b_t2  50
Rb_t3   b_t3_src  b_t3  50
Rb16    b16_src   b16   50
Rb8     b8_src    b8    50
Rb4     b4_src    b4    50
Rb2     b2_src    b2    50
Rb1     b1_src    b1    50
Rrefp   vrefp_src vrefp 50

* device under test
Xdac top b_t1 b_t2 b_t3 b16 b8 b4 b2 b1 vrefp cdac

.control
set num_threads=1
save i(vtop)

* ---------------------------------------------------------------------------
* Capacitance of each group to the top plate at 1 MHz
* ---------------------------------------------------------------------------
let units  = vector(8)
let units[0] = 32
let units[1] = 32
let units[2] = 32
let units[3] = 16
let units[4] = 8
let units[5] = 4
let units[6] = 2
let units[7] = 1
let cap    = vector(8)
let omega  = 2 * pi * 1e6
let ok     = 1

alter @vb_t1[acmag] = 1
ac lin 1 1meg 1meg
let cap[0] = abs(imag(i(vtop))) / omega
alter @vb_t1[acmag] = 0
alter @vb_t2[acmag] = 1
ac lin 1 1meg 1meg
let cap[1] = abs(imag(i(vtop))) / omega
alter @vb_t2[acmag] = 0
alter @vb_t3[acmag] = 1
ac lin 1 1meg 1meg
let cap[2] = abs(imag(i(vtop))) / omega
alter @vb_t3[acmag] = 0
alter @vb16[acmag] = 1
ac lin 1 1meg 1meg
let cap[3] = abs(imag(i(vtop))) / omega
alter @vb16[acmag] = 0
alter @vb8[acmag] = 1
ac lin 1 1meg 1meg
let cap[4] = abs(imag(i(vtop))) / omega
alter @vb8[acmag] = 0
alter @vb4[acmag] = 1
ac lin 1 1meg 1meg
let cap[5] = abs(imag(i(vtop))) / omega
alter @vb4[acmag] = 0
alter @vb2[acmag] = 1
ac lin 1 1meg 1meg
let cap[6] = abs(imag(i(vtop))) / omega
alter @vb2[acmag] = 0
alter @vb1[acmag] = 1
ac lin 1 1meg 1meg
let cap[7] = abs(imag(i(vtop))) / omega
alter @vb1[acmag] = 0

* whole top-plate node, every bottom plate and vrefp held
alter @vtop[acmag] = 1
ac lin 1 1meg 1meg
let total = abs(imag(i(vtop))) / omega

* ---------------------------------------------------------------------------
* Errors against the mean unit
* ---------------------------------------------------------------------------
* The mean unit is taken over the 127 switched units. The parasitic is what
* the top plate sees beyond those and the one dummy unit on vrefp.
let unit_ff = mean(cap) * 8 / 127 * 1e15
let error   = cap * 1e15 / unit_ff - units
let worst   = vecmax(abs(error))
let cp_ff   = total * 1e15 - 128 * unit_ff
let cp_pct  = 100 * cp_ff / (128 * unit_ff)
if unit_ff < 1 | unit_ff > 20
  let ok = 0
end
if ok = 0
  let worst  = 99
  let cp_pct = 99
end
let error_t1 = error[0]
let error_t2 = error[1]
let error_t3 = error[2]
let error_16 = error[3]
let error_8  = error[4]
let error_4  = error[5]
let error_2  = error[6]
let error_1  = error[7]
echo unit_ff = $&unit_ff
echo error_t1_lsb = $&error_t1
echo error_t2_lsb = $&error_t2
echo error_t3_lsb = $&error_t3
echo error_16_lsb = $&error_16
echo error_8_lsb = $&error_8
echo error_4_lsb = $&error_4
echo error_2_lsb = $&error_2
echo error_1_lsb = $&error_1
echo group_error_lsb = $&worst
echo cp_ff = $&cp_ff
echo cp_pct = $&cp_pct
.endc
.end
