Sopsar low-power change bench
* ==========================================================================
* lp_change.sp: codes around lp changes in both directions
* ==========================================================================
* lp rises during the fourth conversion and the clock drops to 50 MHz at the
* next conversion, as a user would switch it. Four conversions later lp falls
* just after a c8 edge, too late for its synchroniser, so the first conversion
* at 200 MHz is still sampled in low power and must come out stale. Both clocks
* rise together at each switch. The held input of 0.3445 V gave code 173
* at slow and fast and 172 at typ.
.param fin     = 1e6
.param amp     = 0
.param offset  = 0.3445
.param phase   = 0
.param trst    = 47.5n
.param ripple  = 0
.param tripple = 0
.param tslow   = 260n
.param tfast   = 1060n
.param lprise  = 230n
.param lpfall  = 1025n
.csparam lp_rise_s = {lprise}
.csparam lp_fall_s = {lpfall}
.include $ROOT/tb/harness.spice

* --------------------------------------------------------------------------
* Two-speed clock and lp pin through 50 ohm
* --------------------------------------------------------------------------
Vfast  clk_f 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
Vslow  clk_l 0 pulse(0 {vdd} {tslow} 100p 100p 9.9n 20n)
Bclk   clk_s 0 v = (time >= tslow && time < tfast) ? v(clk_l) : v(clk_f)
Rclk   clk_s clk 50
Vlp    lp_s  0 pwl(0 0 {lprise} 0 {lprise + 100p} {vdd} {lpfall} {vdd} {lpfall + 100p} 0)
Rlp    lp_s  lp 50

.control
set wr_singlescale
set wr_vecnames
save v(vdd_b) v(xadc.smp) v(valid) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran 10p 1330n 0 100p
rusage all

let vdd_mean = mean(v(vdd_b))
echo "vdd = $&vdd_mean" > params.txt
echo "lp_rise = $&lp_rise_s" >> params.txt
echo "lp_fall = $&lp_fall_s" >> params.txt
echo "latency_min = 42.5e-9" >> params.txt
echo "after_change = 2" >> params.txt

let smp = v(xadc.smp)
wrdata waves.txt smp valid d0 d1 d2 d3 d4 d5 d6 d7
.endc
.end
