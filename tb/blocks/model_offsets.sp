model_offsets: comparator offsets from slow ramps, one mismatch draw each
* ==========================================================================
* model_offsets.sp: comparator offsets for the error and noise model
* ==========================================================================

* The header's method and tolerance apply (trapezoidal, reltol 1e-3). At typ
* this ramp of 1 mV a clock put the ten flips within 0.7 mV of those of a ramp
* of 0.5 mV a clock under gear at reltol 1e-4, in 51 s against about 110 s.

* --------------------------------------------------------------------------
* Supply, bias and clock
* --------------------------------------------------------------------------
vsup  vdd   0     {vdd}
xbias 0     0     vbp   vdd 0 bias
vclk  clks  0     pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rclk  clks  clkin 50
xbuf  clk   clkin vdd 0 sg13g2_buf_8

* --------------------------------------------------------------------------
* Differential ramps, -15..15 mV from 10 ns to 160 ns: 1 mV a clock period
* --------------------------------------------------------------------------
vrc   rc    0     pwl(0 -0.015 10n -0.015 160n 0.015)
bcp   scp   0     v = 0.75 + v(rc) / 2
bcn   scn   0     v = 0.75 - v(rc) / 2
bfp   sfp   0     v = 0.15 + v(rc) / 2
bfn   sfn   0     v = 0.15 - v(rc) / 2

* --------------------------------------------------------------------------
* Six StrongARMs at vcmc, 40 fF behind 50 ohm, SR latch loads
* --------------------------------------------------------------------------
* Every instance is written out, so that each gets its own mismatch draw.
rcp0  scp   cip0  50
rcn0  scn   cin0  50
ccp0  cip0  0     40f
ccn0  cin0  0     40f
xsa0  cip0  cin0  clk cop0 con0 vdd 0 strongarm
xcs0  cq0   con0  cqb0 vdd 0 sg13g2_nor2_1
xcr0  cqb0  cop0  cq0  vdd 0 sg13g2_nor2_1

rcp1  scp   cip1  50
rcn1  scn   cin1  50
ccp1  cip1  0     40f
ccn1  cin1  0     40f
xsa1  cip1  cin1  clk cop1 con1 vdd 0 strongarm
xcs1  cq1   con1  cqb1 vdd 0 sg13g2_nor2_1
xcr1  cqb1  cop1  cq1  vdd 0 sg13g2_nor2_1

rcp2  scp   cip2  50
rcn2  scn   cin2  50
ccp2  cip2  0     40f
ccn2  cin2  0     40f
xsa2  cip2  cin2  clk cop2 con2 vdd 0 strongarm
xcs2  cq2   con2  cqb2 vdd 0 sg13g2_nor2_1
xcr2  cqb2  cop2  cq2  vdd 0 sg13g2_nor2_1

rcp3  scp   cip3  50
rcn3  scn   cin3  50
ccp3  cip3  0     40f
ccn3  cin3  0     40f
xsa3  cip3  cin3  clk cop3 con3 vdd 0 strongarm
xcs3  cq3   con3  cqb3 vdd 0 sg13g2_nor2_1
xcr3  cqb3  cop3  cq3  vdd 0 sg13g2_nor2_1

rcp4  scp   cip4  50
rcn4  scn   cin4  50
ccp4  cip4  0     40f
ccn4  cin4  0     40f
xsa4  cip4  cin4  clk cop4 con4 vdd 0 strongarm
xcs4  cq4   con4  cqb4 vdd 0 sg13g2_nor2_1
xcr4  cqb4  cop4  cq4  vdd 0 sg13g2_nor2_1

rcp5  scp   cip5  50
rcn5  scn   cin5  50
ccp5  cip5  0     40f
ccn5  cin5  0     40f
xsa5  cip5  cin5  clk cop5 con5 vdd 0 strongarm
xcs5  cq5   con5  cqb5 vdd 0 sg13g2_nor2_1
xcr5  cqb5  cop5  cq5  vdd 0 sg13g2_nor2_1

* --------------------------------------------------------------------------
* Four fine comparators at 0.15 V, DAC top plates of 680 fF behind 50 ohm
* --------------------------------------------------------------------------
rfp0  sfp   fip0  50
rfn0  sfn   fin0  50
cfp0  fip0  0     680f
cfn0  fin0  0     680f
xfc0  fip0  fin0  clk vbp fop0 fon0 vdd 0 finecmp
xfs0  fq0   fop0  fqb0 vdd 0 sg13g2_nor2_1
xfr0  fqb0  fon0  fq0  vdd 0 sg13g2_nor2_1

rfp1  sfp   fip1  50
rfn1  sfn   fin1  50
cfp1  fip1  0     680f
cfn1  fin1  0     680f
xfc1  fip1  fin1  clk vbp fop1 fon1 vdd 0 finecmp
xfs1  fq1   fop1  fqb1 vdd 0 sg13g2_nor2_1
xfr1  fqb1  fon1  fq1  vdd 0 sg13g2_nor2_1

rfp2  sfp   fip2  50
rfn2  sfn   fin2  50
cfp2  fip2  0     680f
cfn2  fin2  0     680f
xfc2  fip2  fin2  clk vbp fop2 fon2 vdd 0 finecmp
xfs2  fq2   fop2  fqb2 vdd 0 sg13g2_nor2_1
xfr2  fqb2  fon2  fq2  vdd 0 sg13g2_nor2_1

rfp3  sfp   fip3  50
rfn3  sfn   fin3  50
cfp3  fip3  0     680f
cfn3  fin3  0     680f
xfc3  fip3  fin3  clk vbp fop3 fon3 vdd 0 finecmp
xfs3  fq3   fop3  fqb3 vdd 0 sg13g2_nor2_1
xfr3  fqb3  fon3  fq3  vdd 0 sg13g2_nor2_1

* --------------------------------------------------------------------------
* StrongARM input capacitance in reset, for the coarse attenuation
* --------------------------------------------------------------------------
vca   cia   0     dc 0.75 ac 1
vcb   cib   0     0.75
xsac  cia   cib   0 coa cob vdd 0 strongarm

.control
set num_threads=1
save vdd cq0 cq1 cq2 cq3 cq4 cq5 fq0 fq1 fq2 fq3 vca#branch
tran 20p 170n
meas tran vsupply avg v(vdd) from=0 to=1n
let half = vsupply / 2

* time of the first flip of each latch once the ramp runs
meas tran coarse_flip0 when v(cq0)=$&half cross=1 from=20n
meas tran coarse_flip1 when v(cq1)=$&half cross=1 from=20n
meas tran coarse_flip2 when v(cq2)=$&half cross=1 from=20n
meas tran coarse_flip3 when v(cq3)=$&half cross=1 from=20n
meas tran coarse_flip4 when v(cq4)=$&half cross=1 from=20n
meas tran coarse_flip5 when v(cq5)=$&half cross=1 from=20n
meas tran fine_flip0 when v(fq0)=$&half cross=1 from=20n
meas tran fine_flip1 when v(fq1)=$&half cross=1 from=20n
meas tran fine_flip2 when v(fq2)=$&half cross=1 from=20n
meas tran fine_flip3 when v(fq3)=$&half cross=1 from=20n

ac lin 1 100meg 100meg
let strongarm_cin = abs(imag(vca#branch)) / (2 * pi * 100e6)
print strongarm_cin
.endc
.end
