sopsar_ctrl co-simulation testbench
* ==========================================================================
* ctrl.sp: controller in d_cosim, seven conversions with known codes
* ==========================================================================
.include $ROOT/cells/sopsar_ctrl.spice

* supply
Vdd vdd 0 {vdd}

* clock, 200 MHz, first rising edge at 2.5 ns
Vclk clk_src 0 PULSE(0 {vdd} 2.5n 100p 100p 2.4n 5n)
Rclk clk_src clk_in 50
Xclk clk clk_in vdd 0 sg13g2_buf_2

* reset and speed pins
Vrst rst_src 0 PWL(0 0 4n 0 4.1n {vdd})
Rrst rst_src rst_n 50
Vlp lp_src 0 PWL(0 0 190n 0 190.1n {vdd})
Rlp lp_src lp 50

* comparator decisions, each set half a cycle before the edge that samples it
Vth0 th0_src 0 PWL(0n 0  20n 0  20.1n {vdd}  120n {vdd}  120.1n 0  170n 0  170.1n {vdd})
Rth0 th0_src th0 50
Vth1 th1_src 0 PWL(0n 0  20n 0  20.1n {vdd}  120n {vdd}  120.1n 0  170n 0  170.1n {vdd}
+ 220n {vdd}  220.1n 0  270n 0  270.1n {vdd})
Rth1 th1_src th1 50
Vth2 th2_src 0 PWL(0n 0  20n 0  20.1n {vdd}  120n {vdd}  120.1n 0  270n 0  270.1n {vdd}
+ 320n {vdd}  320.1n 0)
Rth2 th2_src th2 50
Vth3 th3_src 0 PWL(0n 0  70n 0  70.1n {vdd}  120n {vdd}  120.1n 0  170n 0  170.1n {vdd}
+ 220n {vdd}  220.1n 0  270n 0  270.1n {vdd}  320n {vdd}  320.1n 0)
Rth3 th3_src th3 50
Vth4 th4_src 0 PWL(0n 0  70n 0  70.1n {vdd}  120n {vdd}  120.1n 0  270n 0  270.1n {vdd}
+ 320n {vdd}  320.1n 0)
Rth4 th4_src th4 50
Vth5 th5_src 0 PWL(0n 0  70n 0  70.1n {vdd}  120n {vdd}  120.1n 0  170n 0  170.1n {vdd}
+ 220n {vdd}  220.1n 0)
Rth5 th5_src th5 50
Vfine fine_src 0 PWL(0n 0  25n 0  25.1n {vdd}  30n {vdd}  30.1n 0  35n 0  35.1n {vdd}
+ 40n {vdd}  40.1n 0  45n 0  45.1n {vdd}  50n {vdd}  50.1n 0  75n 0
+ 75.1n {vdd}  125n {vdd}  125.1n 0  200n 0  200.1n {vdd}  235n {vdd}
+ 235.1n 0  245n 0  245.1n {vdd}  275n {vdd}  275.1n 0  280n 0
+ 280.1n {vdd}  285n {vdd}  285.1n 0  290n 0  290.1n {vdd}  295n {vdd}
+ 295.1n 0  300n 0  300.1n {vdd}  330n {vdd}  330.1n 0  340n 0
+ 340.1n {vdd}  345n {vdd}  345.1n 0  350n 0  350.1n {vdd})
Rfine fine_src fine 50

* controller
Xdut clk rst_n lp th0 th1 th2 th3 th4 th5 fine smp smpe hold coarse_en fine_en tp0 tp1 tp2 tn0 tn1 tn2 bp0
+ bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 d0 d1 d2 d3 d4 d5 d6 d7 valid lp_q settle vdd 0 sopsar_ctrl

* output buffers
Xb_smp       o_smp       smp       vdd 0 sg13g2_buf_2
Xb_smpe      o_smpe      smpe      vdd 0 sg13g2_buf_2
Xb_hold      o_hold      hold      vdd 0 sg13g2_buf_2
Xb_coarse_en o_coarse_en coarse_en vdd 0 sg13g2_buf_2
Xb_fine_en   o_fine_en   fine_en   vdd 0 sg13g2_buf_2
Xb_tp0       o_tp0       tp0       vdd 0 sg13g2_buf_2
Xb_tp1       o_tp1       tp1       vdd 0 sg13g2_buf_2
Xb_tp2       o_tp2       tp2       vdd 0 sg13g2_buf_2
Xb_tn0       o_tn0       tn0       vdd 0 sg13g2_buf_2
Xb_tn1       o_tn1       tn1       vdd 0 sg13g2_buf_2
Xb_tn2       o_tn2       tn2       vdd 0 sg13g2_buf_2
Xb_bp0       o_bp0       bp0       vdd 0 sg13g2_buf_2
Xb_bp1       o_bp1       bp1       vdd 0 sg13g2_buf_2
Xb_bp2       o_bp2       bp2       vdd 0 sg13g2_buf_2
Xb_bp3       o_bp3       bp3       vdd 0 sg13g2_buf_2
Xb_bp4       o_bp4       bp4       vdd 0 sg13g2_buf_2
Xb_bn0       o_bn0       bn0       vdd 0 sg13g2_buf_2
Xb_bn1       o_bn1       bn1       vdd 0 sg13g2_buf_2
Xb_bn2       o_bn2       bn2       vdd 0 sg13g2_buf_2
Xb_bn3       o_bn3       bn3       vdd 0 sg13g2_buf_2
Xb_bn4       o_bn4       bn4       vdd 0 sg13g2_buf_2
Xb_d0        o_d0        d0        vdd 0 sg13g2_buf_2
Xb_d1        o_d1        d1        vdd 0 sg13g2_buf_2
Xb_d2        o_d2        d2        vdd 0 sg13g2_buf_2
Xb_d3        o_d3        d3        vdd 0 sg13g2_buf_2
Xb_d4        o_d4        d4        vdd 0 sg13g2_buf_2
Xb_d5        o_d5        d5        vdd 0 sg13g2_buf_2
Xb_d6        o_d6        d6        vdd 0 sg13g2_buf_2
Xb_d7        o_d7        d7        vdd 0 sg13g2_buf_2
Xb_valid     o_valid     valid     vdd 0 sg13g2_buf_2
Xb_lp_q      o_lp_q      lp_q      vdd 0 sg13g2_buf_2

.control
set num_threads=1
save clk vdd o_smp o_smpe o_hold o_coarse_en o_fine_en o_tp0 o_tp1 o_tp2
+ o_tn0 o_tn1 o_tn2 o_bp0 o_bp1 o_bp2 o_bp3 o_bp4 o_bn0 o_bn1 o_bn2 o_bn3
+ o_bn4 o_d0 o_d1 o_d2 o_d3 o_d4 o_d5 o_d6 o_d7 o_valid o_lp_q
tran 20p 370n

* ---------------------------------------------------------------------------
* Output words
* ---------------------------------------------------------------------------
let code   = (v(o_d0) + 2*v(o_d1) + 4*v(o_d2) + 8*v(o_d3) + 16*v(o_d4)
+           + 32*v(o_d5) + 64*v(o_d6) + 128*v(o_d7)) / v(vdd)
let thermo = (v(o_tp0) + 2*v(o_tp1) + 4*v(o_tp2)
+           + 8*v(o_tn0) + 16*v(o_tn1) + 32*v(o_tn2)) / v(vdd)
let binary = (v(o_bp0) + 2*v(o_bp1) + 4*v(o_bp2) + 8*v(o_bp3) + 16*v(o_bp4)
+           + 32*v(o_bn0) + 64*v(o_bn1) + 128*v(o_bn2) + 256*v(o_bn3)
+           + 512*v(o_bn4)) / v(vdd)
let phase  = (v(o_smp) + 2*v(o_smpe) + 4*v(o_hold) + 8*v(o_coarse_en)
+           + 16*v(o_fine_en)) / v(vdd)
let flags  = (v(o_valid) + 2*v(o_lp_q)) / v(vdd)

* ---------------------------------------------------------------------------
* Expected values
* ---------------------------------------------------------------------------
* Codes are 96 + 32k + F. The valid and lp_q word is valid + 2 lp_q. The two
* wake-up conversions (138 and 255) report no valid and d stays 0. lp rises
* two edges before the c8 edge of conversion 3, which the synchroniser needs,
* so conversions 4 and 5 (83 and 181) report no valid and d keeps 129.
compose exp_code   values 0 0 0 129 129 129 101
compose exp_flags  values 0 0 1 3 2 2 3
compose exp_thermo values 9 7 56 11 24 3 25
compose exp_binary values 341 31 992 992 217 682 434
compose exp_phase  values 3 3 12 20 20 20 20 20 20 3 3

let codes_ok    = 1
let switches_ok = 1
let cosim_ok    = 1

* ---------------------------------------------------------------------------
* Reset state, at the first c9
* ---------------------------------------------------------------------------
let m_code   = -1
let m_flags  = -1
let m_thermo = -1
let m_binary = -1
meas tran m_code   find code   at=10n
meas tran m_flags  find flags  at=10n
meas tran m_thermo find thermo at=10n
meas tran m_binary find binary at=10n
if abs(m_code) > 0.25 | abs(m_flags) > 0.25
  let cosim_ok = 0
end
if abs(m_thermo) > 0.25 | abs(m_binary) > 0.25
  let cosim_ok = 0
end

* ---------------------------------------------------------------------------
* Cycle outputs of the first conversion
* ---------------------------------------------------------------------------
let n = 1
while n <= 11
  let t_check = (5 + 5*n) * 1e-9
  let m_phase = -1
  meas tran m_phase find phase at=$&t_check
  if abs(m_phase - exp_phase[n - 1]) > 0.25
    echo phase wrong after edge $&n: $&m_phase
    let cosim_ok = 0
  end
  let n = n + 1
end

* ---------------------------------------------------------------------------
* Switch words in c7 and codes at c9
* ---------------------------------------------------------------------------
let j = 0
while j < 7
  let t_switch = (5 + 5*(9 + 10*j)) * 1e-9
  let t_out    = (5 + 5*(11 + 10*j)) * 1e-9
  let m_thermo = -1
  let m_binary = -1
  meas tran m_thermo find thermo at=$&t_switch
  meas tran m_binary find binary at=$&t_switch
  if abs(m_thermo - exp_thermo[j]) > 0.25 | abs(m_binary - exp_binary[j]) > 0.25
    echo conversion $&j switches wrong: $&m_thermo $&m_binary
    let switches_ok = 0
  end
  let m_thermo = -1
  let m_binary = -1
  meas tran m_thermo find thermo at=$&t_out
  meas tran m_binary find binary at=$&t_out
  if abs(m_thermo) > 0.25 | abs(m_binary) > 0.25
    echo conversion $&j switches not cleared: $&m_thermo $&m_binary
    let switches_ok = 0
  end
  let m_code  = -1
  let m_flags = -1
  meas tran m_code  find code  at=$&t_out
  meas tran m_flags find flags at=$&t_out
  if abs(m_code - exp_code[j]) > 0.25 | abs(m_flags - exp_flags[j]) > 0.25
    echo conversion $&j code wrong: $&m_code flags $&m_flags
    let codes_ok = 0
  end
  let j = j + 1
end

* ---------------------------------------------------------------------------
* Clock to output
* ---------------------------------------------------------------------------
let half = v(vdd)[0] / 2
let m_delay = -1
meas tran m_delay trig v(clk) val=$&half rise=4 targ v(o_smp) val=$&half fall=1
if m_delay < 0
  let cosim_ok = 0
end
let clk_to_out_ns = m_delay * 1e9

echo codes_ok = $&codes_ok
echo switches_ok = $&switches_ok
echo cosim_ok = $&cosim_ok
echo clk_to_out_ns = $&clk_to_out_ns
.endc
.end
