Sopsar supply ripple bench
* ==========================================================================
* ripple.sp: mid-scale codes, clean and with 30 mV at 7 MHz on vdd
* ==========================================================================
* The input sits half an LSB above zero, in the middle of code 128, and the
* ripple starts after twelve conversions: two warm-up and ten clean.
.param fclk    = 200e6
.param fin     = 1e6
.param amp     = 0
.param offset  = {0.5 * 2 / 256}
.param phase   = 0
.param trst    = 50n
.param ripple  = 30m
.param tripple = 640n
.param lpin    = 0
.include $ROOT/tb/harness.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd_b) v(xadc.smp) v(valid) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
tran 10p 1200n 0 100p

let vdd_mean = mean(v(vdd_b))
echo "vdd = $&vdd_mean" > params.txt
echo "period = 5e-9" >> params.txt
echo "cycles = 10" >> params.txt
echo "warmup = 2" >> params.txt
echo "clean = 10" >> params.txt
echo "rippled = 10" >> params.txt
echo "ripple_start = 640e-9" >> params.txt

let smp = v(xadc.smp)
wrdata waves.txt smp valid d0 d1 d2 d3 d4 d5 d6 d7
.endc
.end
