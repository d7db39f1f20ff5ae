Sopsar clock duty-cycle bench, 20 MS/s
* ==========================================================================
* duty.sp: the 20 MS/s sine at 40 % and 60 % clock duty cycle
* ==========================================================================
.param fclk    = 200e6
.param duty    = 0.4
.param fin     = 8.75e6
.param amp     = 0.8913
.param offset  = 0
.param phase   = 20
.param trst    = 47.5n
.param ripple  = 0
.param tripple = 0
.param lpin    = 0
.include $ROOT/tb/harness.spice
.include $ROOT/tb/clock.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd_b) v(vrefp_b) v(xadc.smp) v(valid) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)

* one run at each end of the range, each in its own folder
foreach share 40 60
  alterparam duty = 0.$share
  reset
  tran 10p 975n 0 100p
  rusage totcputime
  shell mkdir -p duty$share
  let vdd_mean   = mean(v(vdd_b))
  let vrefp_mean = mean(v(vrefp_b))
  let phase_rad  = phase_deg * pi / 180
  echo "vdd = $&vdd_mean" > duty$share/params.txt
  echo "vrefp = $&vrefp_mean" >> duty$share/params.txt
  echo "amplitude = $&amplitude_v" >> duty$share/params.txt
  echo "frequency = $&frequency_hz" >> duty$share/params.txt
  echo "phase = $&phase_rad" >> duty$share/params.txt
  echo "period = $&period_s" >> duty$share/params.txt
  echo "cycles = 10" >> duty$share/params.txt
  echo "count = 16" >> duty$share/params.txt
  let smp = v(xadc.smp)
  wrdata duty$share/waves.txt smp valid d0 d1 d2 d3 d4 d5 d6 d7
end
.endc
.end
