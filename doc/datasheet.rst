=====================================================
Sopsar 8-bit 20 MS/s flash-SAR ADC, IHP SG13G2
=====================================================

Sopsar is an 8-bit subranging successive-approximation ADC hard macro for the
baseband receive path of a radio in IHP SG13G2. A 2.5-bit flash with
overlapping subranges sets the thermometer groups of a segmented cap_cmim DAC
in one step, and a 6-bit SAR with monotonic downward switching resolves the
binary groups. The controller corrects the coarse decision with the fine code,
so each coarse decision may err by up to 16 LSB. A pin selects a 5 MS/s
low-power speed.

Every figure in this datasheet names its source: transistor simulation with
the DAC array and drivers as extracted from their layout ("extracted DAC"),
transistor schematic ("schematic"), the routed controller ("flow") or the
error and noise model ("model"). Unless a figure names another run, it comes
from the sign-off run named in section 6.

1. Features
===========

- 8 bits at 20 MS/s from a 200 MHz clock, ten clock cycles a conversion
- 5 MS/s low-power speed from a 50 MHz clock, selected by the ``lp`` pin
- 2 Vpp differential input at 0.5 V common mode, Vrefp = 1.0 V, Vrefn = 0 V
- one 1.2 V supply, 1.08 to 1.32 V, -40 to 85 C
- bootstrapped top-plate sampling, six StrongARM coarse comparators, one
  p-input fine comparator with a continuous tail and a capacitively coupled,
  pre-biased latch
- segmented differential DAC of 128 cap_cmim units a side, drawn in common
  centroid
- redundancy correction, code = 96 + 32k + F
- routed SystemVerilog controller with clock gating

2. Block diagram
================

The converter contains the blocks in the following diagram. Each block is one
SPICE subcircuit under ``cells/``, and the controller is ``rtl/sopsar_ctrl.sv``.

::

   vinp,vinn --+-[bootstrap x2]-- top plates --+-- cdac P/N (128 Cu a side) -- cdac_drv
               |                               +-- finecmp --> NOR latch --+      ^
               +-[coarse_th: 6 cap pairs]-- 6 x strongarm --> NOR latches -+      |
   vrefp --[ladder: slow and fast rsil ladders]-- taps t3..t13               v      |
   clk --> sg13g2 buffers --> sopsar_ctrl --> sg13g2 buffers --> switches, d[7:0], valid
   bias (constant-gm, start-up) -- vbp --> finecmp tail
   lp_q --> bias, ladder        settle --> bias filter bypass

3. Pins
=======

The macro has the pins in the following table.

=========  =========  ==========================================================
pin        direction  function
=========  =========  ==========================================================
vinp       input      positive analog input
vinn       input      negative analog input
vrefp      supply     DAC and ladder reference, 1.0 V
vrefn      supply     DAC reference ground, 0 V
vdd        supply     core supply, 1.2 V
vss        supply     ground
clk        input      conversion clock, ten cycles a conversion
rst_n      input      asynchronous reset, active low
lp         input      low-power speed, high for 5 MS/s
d[7:0]     output     output code, offset binary, 128 at zero input
valid      output     high for one clock period when a new code is on d
=========  =========  ==========================================================

4. Operating conditions
=======================

The converter is specified under the conditions in the following table.

=============================  ===================  =================================================
condition                      value                note
=============================  ===================  =================================================
supply vdd                     1.08 to 1.32 V       1.2 V typical
temperature                    -40 to 85 C
Vrefp, Vrefn                   1.0 V, 0 V
input common mode              0.5 V
input range, nominal           2 Vpp differential   1 LSB = 7.8125 mV
clock, 20 MS/s                 200 MHz              lp low
clock, 5 MS/s                  50 MHz               lp high
process corners                tt, ss, ff           ss at 1.08 V and -40 C, ff at 1.32 V and 85 C
=============================  ===================  =================================================

The measured input range is narrower than the nominal one. The top-plate
parasitic gives the codes a gain G over the input, so the codes clamp at 0 and
255 for a differential input beyond +-1 V / G. The following table gives G
from the endpoint fits of the 20 MS/s sine (extracted DAC).

=============  ===========  ===========  ===========
figure         typ          slow         fast
=============  ===========  ===========  ===========
code gain G    1.028        1.021        1.035
clamp input    +-0.973 V    +-0.979 V    +-0.966 V
=============  ===========  ===========  ===========

5. Timing
=========

A conversion takes ten clock cycles, c0 to c9, as given in the following
table. Cycles are counted from the rising clock edge. The comparators decide
in the low half of a cycle and the DAC settles in the high half.

=========  ===================================================================
cycle      event
=========  ===================================================================
c8 to c0   track: DAC bottom plates on vrefp, coarse bottom plates on the input
c1 rise    smpe opens the coarse top plates, then smp opens the bootstrapped
           switches (the sampling instant)
c1 low     the six StrongARMs fire on the held coarse samples
c2 rise    the thermometer code is registered and the thermometer groups switch
c2 to c7   six fine decisions, one a cycle in the low half, each registered
           at the next rising edge, which switches the next binary group
c8 rise    last fine bit registered, DAC reset, track starts
c9 rise    d[7:0] is updated and valid goes high for one clock period
=========  ===================================================================

The comparator decisions reach the controller 0.42 to 1.26 ns (coarse, 2 mV
and larger) and 0.48 to 1.58 ns (fine, 1 mV and larger) after the falling
edge over the three corners (``tb/blocks/arrival.sp``, schematic), so at
least 0.92 ns of the low half is left at 20 MS/s. The controller's
clock-to-output is 1.125 ns (slow), 0.713 ns (typical) and 0.461 ns (fast)
from the routed flow.

The code of the input sampled at a c1 rising edge appears on d at the c9
rising edge of the same conversion, eight clock periods later (40 ns at
20 MS/s), and stays until the next valid pulse. The benches read d at the
falling edge of valid.

In the benches rst_n rises at 50 ns, together with a clock edge, and the
first conversion samples at the clock edge of 60 ns (``tb/sine.sp`` at typ).
The bias filter is bypassed through the first two conversions, and the
benches count codes from the third conversion on.

lp is taken at the c8 rising edge. The two conversions that follow a change
of lp, and any conversion sampled while the pin differs from the registered
value, keep valid low and leave d unchanged, while the bias and the ladder
settle. The clock should be changed together with lp.

6. Electrical characteristics
=============================

The following table gives the characteristics at the three corners: typ (tt,
1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case passives) and fast (ff,
1.32 V, 85 C, best-case passives). Every figure comes from one sign-off run,
``.ci/run`` in a clean clone of commit e1be1c5 with an empty HOME. Transistor
figures simulate every block as its transistor schematic, except the DAC
array and its drivers, which are extracted from their layout. The sine is
16 points at 7/16 of the sample rate and -1 dBFS, and the code error is taken
after an endpoint fit.

==========================================  ==========  ===============  ========  ========  ===========
characteristic                              source      typ              slow      fast      limit
==========================================  ==========  ===============  ========  ========  ===========
resolution (bits)                                       8
peak code error, 20 MS/s (LSB)              extr. DAC   0                0         0         1.5 (1 typ)
peak code error, five samples at typ (LSB)  extr. DAC   0, 0, 0, 0, 0                        1.5
peak code error, 5 MS/s (LSB)               extr. DAC   0                0         1         1.5
peak code error, 28 MS/s (LSB)              extr. DAC   0                                    1 (stretch)
residue error, 20 MS/s (LSB)                extr. DAC   0.20             0.08      0.25
code deviation, 30 mV at 7 MHz (LSB)        extr. DAC   0                0         0         1
the same, five samples at typ (LSB)         extr. DAC   0, 0, 0, 0, 0                        1
aperture delay, held inputs (ps)            extr. DAC   51               50        44
ENOB near Nyquist, -1 dBFS (bits)           model       7.75             7.75      7.69      7.3
DNL, capacitors, 95th percentile (LSB)      model       0.230            0.218     0.227     0.5
DNL, whole converter, 95th pct. (LSB)       model       0.208            0.189     0.325     0.5
INL, whole converter, 95th pct. (LSB)       model       0.330            0.280     0.422
yield (share of 500 draws)                  model       1.000            1.000     1.000     0.99
held inputs, model to transistors (LSB)     model       0.071            0.046     0.084     0.25
model codes against transistors (LSB)       model       1 (3 codes)      0         0         1 (2 codes)
missing codes, trip points at 4 sigma       model       0                0         0         0
bias current after a 1 us ramp (ratio)      schematic   0.9997           0.9994    0.9999    0.9 to 1.1
==========================================  ==========  ===============  ========  ========  ===========

The code deviation is taken at mid-scale with 30 mV of ripple at 7 MHz on
vdd through the package, and the bias current after the supply ramp is given
over its operating point. The model's percentiles and yield are taken over
500 draws of units, comparator trip points and noise, and a draw counts
towards the yield when its peak code error is at most 1.5 LSB and its ramp
hits every code. The residue error is the largest distance of a held
input, placed in code space from the top plates at the last fine decision,
from a straight line fitted to the sixteen held inputs, and the aperture delay
is that of the same fit. The 28 MS/s figure uses the controller's
clock-to-output of the 20 MS/s route. The route was not timed at 3.57 ns in
the sign-off run, and the review of the converter as built reports
-0.535 ns of setup slack there, so the stretch figure is not backed by
timing.

The model takes its parameters from block simulations that its bench runs at
the same corner (Sopsar design notes, section 8): the top-plate load of both
DAC sides with the bootstraps and the fine comparator, the coarse path at the
controller's timing, and 24 StrongARM and 20 fine comparator trip points with
mismatch, the latter at three common modes of the fine decisions. The yield
converts the 16-point sine and a ramp for 500 draws of units, comparator trip
points with their common-mode change, and noise.

The coarse-fine redundancy absorbs a coarse trip-point error of up to about
13 LSB at the outer thresholds and 15 LSB at the inner ones, and a constant
fine trip point, which moves every code alike. It does not absorb a fine trip
point that changes over the common-mode walk of the six fine decisions, which
have no redundancy of their own; 1 LSB of such a change gives about 0.38 LSB
of DNL at mid-scale. The whole-converter figures above include the change as
measured.

The fine comparator's trip-point sigma over twenty draws is 3.41 to 3.56 mV at
typ, 2.92 to 2.99 mV at slow and 4.14 to 4.95 mV at fast, against a 3.5 mV
budget, and at fast its change over the common-mode walk reaches 2.2 mV. The
nominal model places the held inputs within 0.08 LSB of the transistors'; the
three typical codes that differ belong to inputs held within 0.09 LSB of a
transition (Sopsar design notes, section 8.4).

7. Power
========

The following table gives the power at the typical corner. The supply and
reference figures come from the sine runs of the sign-off of e1be1c5 (vdd
0.189 mW, vrefp 0.158 mW at 20 MS/s), the ladder, tail
and bias currents from ``signoff sim tb/frontend.toml ladder --corner typ``
and ``signoff sim tb/comparators.toml bias --corner typ`` (schematic), and the
controller from the routed flow. The flow's figure is OpenSTA's vectorless
estimate, with 0.2 transitions a cycle at the inputs propagated through the
logic and the clock gates.

==============================================  ============  ============
block                                           20 MS/s (mW)  5 MS/s (mW)
==============================================  ============  ============
ladder, from vrefp (143 uA at 20 MS/s)          0.143
DAC switching, rest of vrefp                    0.015
fine comparator tail and bias (64 uA)           0.077
comparators, switches, drivers, buffers         0.112
  (rest of vdd)
vdd and vrefp together                          0.347         0.092
controller, routed                              0.291         0.073
total                                           0.638         0.165
limit                                           1.5           0.5
==============================================  ============  ============

The fine comparator's tail draws 37.5 uA at all times, and the bias 27.0 uA.
At 5 MS/s lp cuts the ladder to 31 uA and the tail to 7.6 uA (the same block
runs).

8. Linearity and spectrum
=========================

The plots are drawn by ``make plots`` (``tools/plots.py``) from the run
folders of the sign-off run of section 6. The code error of the transistor
sine at each corner is shown below (extracted DAC).

.. image:: code_error.png

The model's DNL and INL of one mismatch draw of the extracted capacitors, at
the slow corner and without noise or comparator errors, are shown below. The
top-plate load of the thermometer step (25 to 30 fF) is smaller than that of
the binary steps (33 fF), so each thermometer group is worth a little more
than 32 fine steps, and the DNL rises by about 0.13 LSB every 32 codes, where
the conversion moves to the next thermometer group, with the INL falling back
in between.

.. image:: dnl_inl.png

The model's spectrum of a 4096-point sine at 8.755 MHz and -1 dBFS at
20 MS/s, at the slow corner with every noise and offset of that corner, is
shown below.

.. image:: spectrum.png

The peak DNL of the 500 mismatch draws at the slow corner is compared below
with that of the same units without the extracted wiring and with that of a
plain binary 8-bit DAC of the same units. The units alone give 0.117 LSB at
the 95th percentile against the binary DAC's 0.174 LSB. The wiring of the
drawn array and the thermometer load bring the segmented array to 0.218 LSB.

.. image:: dnl_segmented_binary.png

9. Layout
=========

The DAC unit array and its bottom-plate drivers are drawn by ``layout/cdac.py``
from the kit's own cap_cmim and MOS cells, in common centroid with a ring of
dummy units. One side (array and drivers) measures 67.2 x 44.3 um, and the
converter holds two. Every converter run above simulates both from their
extraction, and the array passes DRC and LVS (``signoff/cdac.toml``). The
worst group lies 0.052 LSB from its share of the array and the top-plate
parasitic is at most 2.25 % of the array. The routed controller occupies a
core of 100 x 100 um. The other blocks are not drawn.

.. image:: cdac_layout.png

10. Known limitations
=====================

The following items are open and listed in ``signoff/pending``.

- The fine comparator misses its offset budget. On the fine-loop bench over
  ten mismatch samples at typ its offset sigma is 4.6 mV at 0.30 V and 4.7 mV
  at -0.02 V common mode against 3.5 mV, set mostly by its input pair. Its
  offset moves by at most 0.33 mV over that range, within 0.5 mV. Its gate
  capacitance (11.6 fF once decided) is over its 8 fF budget too. Its losing
  output rises to 0.59 V at typ and 1.04 V at fast before the latch resolves,
  so the NOR latch that holds the decision toggles twice in such a decision,
  and at fast it gives the comparator a nominal offset of about -2 mV
  (design notes, section 7.4).
- The model leaves out StrongARM noise, which is estimated at 0.18 to 0.29 mV
  rms at the comparator input (design notes, section 4.8).
- The coarse sample lies 20.2 mV from the DAC's at the slow corner against
  20 mV.
- The bias tail current rejects supply ripple at 7 MHz by 25 to 32 dB against
  30 dB, and the bootstrap puts up to 1.07 times vdd across a device for tens
  of picoseconds at its edges.
- At ss, 1.08 V and -40 C with best-case passives the ladder draws 209 uA
  against 200 uA.
- Only the DAC array and drivers and the controller are drawn.
- The 9-bit version is not started.
