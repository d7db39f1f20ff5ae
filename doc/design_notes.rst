======================
Sopsar design notes
======================

Each design failure met while building the converter is recorded here with
its cause and its fix. Figures name the bench and corner that gave them.

1. DAC drivers and decoupling
=============================

1.1 Driver residue at the slow corner
-------------------------------------

The first cdac_drv left 0.20 LSB (0.79 mV) of residue at the slow corner,
over the 0.1 LSB budget. Groups held on vrefp are kicked down with the top
plate when another group switches, and their PMOS had been sized only to
reset the array during track. The PMOS was scaled to about 0.31 um a unit
(10 um for a thermometer group), so both rails settle with the same 30 to
40 ps time constant. ``tb/blocks/cdac_drv.sp`` now gives 0.015 LSB at slow.

1.2 Half the vdd decoupling missing
-----------------------------------

decap_vdd measured 57 pF instead of 112 pF because the direct NMOS had its
drain and gate swapped, which left it an off transistor. It was rewired with
its gate on vdd and its channel and body on vss (``tb/blocks/decap.sp``).

2. Controller
=============

2.1 Fine bits in the wrong result position
------------------------------------------

The controller first stored fine decision i in result bit 5-i instead of
6-i, so the sixth decision overwrote the fifth. ``tb/blocks/ctrl.sp`` showed
code 116 where 138 was expected. The result index is now 6-i and the switch
index 5-i.

2.2 Co-simulation library not found
-----------------------------------

d_cosim failed to load the Verilator library while sopsar_ctrl was listed as
a cell of the sign-off configuration, because the project root is
substituted only in decks and the files they include. The benches now
include the controller's netlist instead of listing it.

3. Comparators and bias
=======================

3.1 Fine comparator too slow at the slow corner
-----------------------------------------------

The first fine comparator, a StrongARM with a p-input pair, decided 1 mV in
1.3 to 1.4 ns at ss, 1.08 V and -40 C. Four devices were stacked, so the
latch balanced near 0.5 V with almost no current. The latch was moved to a
second stage with its own NMOS tail, released by the integrating nodes, in
the manner of a double-tail comparator. ``tb/blocks/finecmp.sp`` then gave
0.53 to 0.56 ns at the slow corner, but section 3.6 shows that this latch
decides on its own mismatch before the input stage has integrated.

3.2 Bias supply rejection
-------------------------

The first bias gave -1 dB of tail-current rejection at 7 MHz, because the
beta-multiplier core and the weak-inversion output fingers follow vdd through
drain-induced barrier lowering. The output fingers were cascoded and vbp was
low-passed to vdd (100 kohm and 1.4 pF). ``tb/blocks/bias.sp`` gives 32 dB
referred to vbp (tail current per volt of vbp over tail current per volt of
ripple), but only 13 to 18 dB as a relative figure, (dI/I)/(dV/V). The
relative figure stays on the pending list.

3.3 StrongARM offset
--------------------

The StrongARM's raw offset sigma was 6.2 mV against 4 mV, with both the
input pair and the latch NMOS contributing. An 8u/0.5u pair brought it to
5.7 mV (ten samples at typ). A smaller latch made the losing output glitch
above mid-rail and was reverted. The budget is still missed and listed.

3.4 Fine comparator noise
-------------------------

The first fine comparator integrated for only 0.12 ns and gave 1.09 mV rms
(a .noise estimate weighted by the integration window). A 9 fF MOS capacitor
on each integrating node brought it to 0.75 mV at typ and 0.95 mV at fast.
It is listed.

3.5 Fine comparator gate capacitance
------------------------------------

The 0.9 um2 input pair needed for 3.5 mV of offset sigma shows 11.6 fF once
inverted, against 8 fF (3.7 fF in reset). With the kit's PMOS threshold
matching, both budgets cannot hold at once. The gate capacitance is listed.

4. Sampling front end and ladder
================================

4.1 Boost capacitor dip at the start of track
---------------------------------------------

Releasing the bootstrap capacitor's bottom plate at the start of track let it
fall to -0.12 V, which put 1.37 V across two devices. The bottom-plate switch
is now driven from smp delayed by three inverters and widened to 6 um, so it
releases about 100 ps late. The worst oxide voltage at typ fell to 1.25 V
(``tb/blocks/bootstrap.sp``). It is still above vdd for tens of picoseconds
at each edge (1.04 to 1.07 times vdd) and stays listed.

4.2 Coarse top plate above vdd at the start of track
----------------------------------------------------

The coarse bottom plates reached the new input before the top-plate switches
clamped, lifting a comparator input to 1.098 V at the slow corner. The input
switches are now enabled by smp and a delayed smpe together, the smpe and
hold inverters are stronger, and the fixed top-plate capacitor went from 18.9
to 20.6 fF. The slow corner now peaks at 1.074 V (``tb/blocks/coarse_fs.sp``).

4.3 Tap kick from the hold switches
-----------------------------------

Channel and bottom-plate charge of the coarse hold switches raised the taps by
28 mV at 1.5 ns with only tap-to-tap capacitors fitted. Capacitors to vss on
every tap and single-device hold switches on the outer taps brought the kick
to 4 to 5 mV (``tb/blocks/ladder.sp``). The 2 mV budget needs about 2.5 times
the present 12 pF of tap capacitance and stays listed.

4.4 Hold closing before the input switches open
-----------------------------------------------

With hold only 50 ps after smp, the input switches were still on when the
hold switches closed and dumped input charge onto the taps (9 mV). The top
level delays hold by a delay cell and a buffer, about 150 ps or more after
smp at every corner.

4.5 Attenuation below plan
--------------------------

The StrongARM pair loads each coarse top plate, so the attenuation is 0.30
instead of 0.38 to 0.40. The comparator's offset referred to the input grows
in proportion, which eats into the 125 mV redundancy, and is counted with the
StrongARM offset on the pending list.

5. Converter benches
====================

5.1 Operating point of the whole converter
------------------------------------------

The first whole-converter transient stopped at its operating point (gmin and
source stepping both failed), with the latches and the co-simulated controller
in the circuit. The harness now ramps vdd and vrefp from zero over 20 ns, so
the operating point is taken with the supplies off and the reset holds the
controller until the supplies are up. The sign-off run still notes that the
operating point of the sine, sine5 and ripple benches converged only through
ngspice's transient fallback. The ramp and the reset settle every node before
the first counted conversion in the nominal runs, but this has not been shown
node by node.

5.4 Bias settling under mismatch
--------------------------------

In the ripple run of mismatch sample 2 the clean codes drift from 99 to 114
over the ten clean conversions, so that sample scores 2.5 LSB. The vbp filter
of the bias (100 kohm and 1.4 pF, about 140 ns) is still settling after reset,
and the fine comparator's offset under mismatch follows its tail current.
This is open, with the mismatch rows.

5.2 Run time
------------

A 1 us sine run took 21 minutes of CPU at reltol 1e-4, which would put CI far
over its time. With reltol 1e-3 and a 100 ps step limit a 150 ns section ran
in 65 s instead of 134 s, and the whole sine run at typical took 10.6
minutes. Both settings scored a code error of 0 at typical, but the two runs
differed in the ladder and the reset time, so their codes were not compared
sample by sample. The configuration sets reltol 1e-3.

5.3 One conversion short
------------------------

With reset held for 100 ns, 1 us held only 17 of the 18 conversions that the
sine needs (two warm-up and sixteen counted), and the post-processing refused
the run. Reset now ends at 50 ns (100 ns at 5 MS/s).

6. Controller flow
==================

6.1 Decision decode at the slow corner
--------------------------------------

The flow first assumed that the coarse decisions reach the controller up to
4.0 ns after the launching edge, which left the popcount and thermometer
decode into tp, tn and k about 1.2 ns at the slow Liberty corner, and the
routed block missed setup by 0.17 ns. The window was then simulated with the
real clock gating, comparators and latches (``tb/blocks/arrival.sp``): 0.30 ns
(fast) to 1.15 ns (slow) after the falling edge of the controller's clock. The
constraints now use that window widened by 0.1 ns, and setup holds by 0.049 ns
at the slow corner. The fine comparator change tried in section 3.6 would
have moved its decisions to 1.97 ns after the falling edge at slow and setup
to -0.074 ns; it was reverted. Note that the flow's slow Liberty is at 125 C while the
converter's slow corner is at -40 C.

6.2 Adder chain without abc
---------------------------

Synthesis with ``-noabc`` turned the popcount into a chain of adders and gave
-0.26 ns. The flow keeps Yosys's abc pass, which gave -0.17 ns.

6.3 Controller clock power
--------------------------

The 47 flip-flops on a free-running 200 MHz clock take 0.62 mW with no data
toggling, 0.48 mW of it in their clock pins. The routed figure of 0.84 mW is
over the 400 uW budgeted for the controller, although the 1.5 mW total
holds with the analog power. Clock gating of the idle registers is the
planned fix.

7. Runs outside CI
==================

The following block runs were made with ``signoff sim`` on the development
configurations under ``tb/`` and are not part of CI. They cover the review
cases that need a block bench at a corner.

The coarse track-and-hold with the ladder and six StrongARMs was driven at 0
and -1 dBFS of both polarities (``signoff sim tb/frontend.toml coarse_fs
--corner C``). The table gives its figures.

=========================  ========  ========  ========
Figure                     typ       slow      fast
=========================  ========  ========  ========
inputs_min_v               0.335     0.371     0.294
inputs_max_v               1.077     1.074     1.081
wrong_decisions            0         0         0
=========================  ========  ========  ========

The comparator inputs stay within the rails, with only 6 mV to spare under
1.08 V at the slow corner.

The fine comparator was run at ss, 1.08 V and -40 C with a 0.30 V common mode
and 1 mV of input (``signoff sim tb/comparators.toml finecmp --corner slow``).
It decided in 0.560 ns against the 1.2 ns budget, and in 0.530 to 0.548 ns at
0.15 V and -0.02 V.

The crossings that the ranges allow beyond the three locked corners (fast and
hot at 1.08 V, passives against transistors) have not been run for any block.
They are on the pending list.

3.6 Fine comparator deciding on its own latch
---------------------------------------------

With device mismatch the whole converter gave code errors of 11 to 17 LSB on
three of five samples, with fine codes stuck or clipped. The latch tail was
switched by the clock directly and the 1 um precharge devices could not hold
the latch outputs, so the minimum-size latch regenerated on its own mismatch
within 50 ps of the clock edge, before the input pair had moved the
integrating nodes. Offsets beyond 130 mV followed in three of five samples
(an offset servo on one instance at typ). The precharge devices were widened
to 12 um, the latch tail cut to 1 um and the latch NMOS made 2u/0.3u, and
the integrating-node capacitors were removed because the precharge gates set
the integration time. ``tb/blocks/finecmp_offset.sp`` then resolved 1 mV
around each sample's own offset in all five samples (offset sigma 4.2 mV at
-0.02 V and 2.8 mV at 0.30 V), but the decision at the slow corner rose to
1.13 to 1.48 ns and the offset change over common mode to 1.0 to 4.5 mV.

In the whole converter the changed cell failed outright: the second CI run
gave code errors of 4 LSB at typ, 34 at slow and 26 at fast before it was
stopped. The block benches did not show it, and the cause inside the
converter has not been found yet. The change was reverted, so the converter
keeps the first latch and its mismatch failure stays listed. The offset servo
``tb/blocks/finecmp_offset.sp`` is kept for the next attempt. It has not been
run on the present cell, whose failure was shown by a servo deck outside the
project.
