Sopsar supply ripple bench
* ==========================================================================
* ripple.sp: mid-scale codes, clean and with 30 mV at 7 MHz on vdd
* ==========================================================================
* The input sits half an LSB above zero, in the middle of code 128, and the
* ripple starts after five conversions, the two wake-up conversions and three
* clean ones. Eight rippled conversions step the 7 MHz phase by 0.35 of a
* period each, which leaves no gap in phase wider than a quarter of a period.
.param fclk    = 200e6
.param duty    = 0.5
.param fin     = 1e6
.param amp     = 0
.param offset  = {0.5 * 2 / 256}
.param phase   = 0
.param trst    = 47.5n
.param ripple  = 30m
.param tripple = 305n
.param lpin    = 0
.include $ROOT/tb/harness.spice
.include $ROOT/tb/clock.spice
.csparam ripple_start_s = {tripple}

.control
set wr_singlescale
set wr_vecnames
save v(vdd_b) v(xadc.smp) v(valid) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran 10p 730n 0 100p
rusage all

let vdd_mean = mean(v(vdd_b))
echo "vdd = $&vdd_mean" > params.txt
echo "period = $&period_s" >> params.txt
echo "cycles = 10" >> params.txt
echo "clean = 3" >> params.txt
echo "rippled = 8" >> params.txt
echo "ripple_start = $&ripple_start_s" >> params.txt

let smp = v(xadc.smp)
wrdata waves.txt smp valid d0 d1 d2 d3 d4 d5 d6 d7
.endc
.end
