ctrl_load: charge per clock cycle of the controller supply load
* ==========================================================================
* ctrl_load.sp: charge that the controller load draws at both speeds
* ==========================================================================

* The load is driven from the clock pin through 50 ohm, as in the converter
* benches (tb/harness.spice).

* --------------------------------------------------------------------------
* Supplies through the package
* --------------------------------------------------------------------------
* Each load has a supply of its own, so that its source carries the load's
* charge alone.
vload20 vdd20_b  0       {vdd}
rp_20   vdd20_b  vdd20_l 0.2
lp_20   vdd20_l  vdd20   2n
vload5  vdd5_b   0       {vdd}
rp_5    vdd5_b   vdd5_l  0.2
lp_5    vdd5_l   vdd5    2n
rp_vss  vss      vss_l   0.2
lp_vss  vss_l    0       2n

* --------------------------------------------------------------------------
* 20 MS/s: 200 MHz clock
* --------------------------------------------------------------------------
vclk20  clk20_s  0       pulse(0 {vdd} 5n 100p 100p 2.4n 5n)
rclk20  clk20_s  clk20   50
xload20  clk20 vdd20 vss ctrl_load

* --------------------------------------------------------------------------
* 5 MS/s: 50 MHz clock
* --------------------------------------------------------------------------
vclk5   clk5_s   0       pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk5   clk5_s   clk5    50
xload5   clk5 vdd5 vss ctrl_load

.control
set num_threads=1
save i(vload20) i(vload5) clk20 clk5
tran 10p 165n
rusage all

* 24 periods at 200 MHz and 6 at 50 MHz, once the package has settled
let q20 = 1
let q5 = 1
meas tran q20 integ i(vload20) from=40n to=160n
meas tran q5 integ i(vload5) from=40n to=160n
let failed = 0
if q20 >= 0 or q5 >= 0
  let failed = 1
end
let charge_20 = -q20/24*1e12
let charge_5 = -q5/6*1e12
echo "charge_20_pc = $&charge_20"
echo "charge_5_pc = $&charge_5"
echo "failed_meas = $&failed"
.endc
.end
