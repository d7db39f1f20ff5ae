============================
Sopsar design review record
============================

The plan was reviewed before design work by readers who saw only the
requirements and the plan. Each finding below was worked through a concrete
case, and the plan was changed where the finding held. The table gives the
failing case, its severity, the fix, and the test or run that covers it.
"Pending" means that the covering test is on the pending list printed by CI.

1. Findings on the plan
=======================

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Taking the code-error reference at a logic edge ignores about 118 ps of
       input lag (50 ohm and the sampling network), so a perfect converter
       scores 0.74 LSB at 8.75 MHz.
     - High
     - The reference sine is evaluated at the smp edge less a fitted aperture
       delay (0 to 0.5 ns), and the bootstrap's track error is taken after a
       fitted delay and gain.
     - ``tests/test_codeerror.py`` (ideal quantiser behind 150 ps scores 0,
       a two-code step at mid-scale scores at least 1); every sine bench
       prints ``aperture_ps``. A step of one code at mid-scale scored 0 in
       two of three phases tried, because sixteen samples and two floating
       anchors absorb it, so the one-code step case was not adopted.
   * - R2
     - The coarse redundancy budget omitted the fine comparator offset, so an
       input near +703 mV with k = 2 clips the fine code.
     - High
     - Fine offset sigma of at most 3.5 mV, offsets added in quadrature, which
       leaves 17 mV of the 125 mV redundancy for noise.
     - Pending: model ramp with offsets at 4 sigma.
   * - R3
     - A planted swap of the t7 and t9 taps moves no row.
     - High
     - The planted fault wires the +48 LSB pair to the -48 LSB taps.
     - ``[[fault]]`` in the sign-off configuration, failing
       ``code_error_typ``.
   * - R4
     - A 31-unit thermometer group does not reliably move the code error,
       because the endpoint line absorbs half of it.
     - Medium
     - The fault is planted in the netlist and the layout script and caught by
       the model's DNL row.
     - Pending: needs the model and the drawn array.
   * - R5
     - Coarse comparator inputs leave the rails at full scale with a high
       attenuation and a low common mode.
     - Medium
     - Top plates tracked at t12 (0.75 V), attenuation of at most 0.4 by a
       fixed capacitor on each top plate.
     - ``tb/blocks/coarse_fs.sp`` at slow and fast, run outside CI (see
       the design notes).
   * - R6
     - 60 pF of reference decoupling behind the package rings at 325 MHz and
       leaves up to 0.19 LSB at the first fine decision.
     - Medium
     - At least 280 pF between vrefp and vrefn with a damped part, 100 pF on
       vdd.
     - The sine benches print ``ref_dev_mv`` at the fine decisions.
   * - R7
     - Track and settling allowances of 0.25 LSB each give ENOB 7.38.
     - Medium
     - Bootstrap track error and DAC residue of at most 0.1 LSB, fine offset
       drift over common mode of at most 0.5 mV.
     - Pending: model ENOB from the block benches.
   * - R8
     - 26 whole-circuit transients exceed the 30 minute CI aim.
     - Medium
     - sine28 at typical only, ripple reference in the same transient, faults
       on single-corner rows.
     - CPU time of every bench, recorded in the README from the CI run.
   * - R9
     - 28 MS/s timing does not close with the controller's clock-to-output in
       the evaluation window.
     - Low
     - Comparator clocks gated from the buffered bench clock by standard cells.
     - ``sine28`` prints ``decision_margin_ps``.
   * - R10
     - At 1.08 V and -40 C the fine comparator's p-input pair has no headroom
       at a 0.49 V common mode.
     - High
     - One extra thermometer group on both sides for k within +-1, so the
       first fine common mode is 0.125 to 0.25 V.
     - ``tb/blocks/finecmp.sp`` at ss, 1.08 V, -40 C and 0.30 V common mode,
       run outside CI (see the design notes).
   * - R11
     - The ripple row cannot fail on a symmetric schematic.
     - Medium
     - The ripple row also runs on five mismatch samples.
     - ``supply_ripple_mismatch`` row.

2. Findings of the second review
================================

The second reading of the plan gave three cases, listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - The clock edge that registers a comparator decision also resets the
       comparator, so a controller clocked late by its tree captures reset
       levels.
     - High
     - Each comparator drives a latch of two cross-coupled NOR gates that
       holds its decision through the reset. The flow constrains the
       decisions to their simulated arrival window, 0.30 to 1.15 ns after the
       falling clock edge, widened by 0.1 ns.
     - Whole-converter benches; ``tb/blocks/arrival.sp``; the flow's setup
       and hold rows.
   * - S2
     - The bias and ladder follow the raw lp pin, so a change during a
       conversion shortens the tap and tail settling.
     - Medium
     - The controller registers lp at the start of the track phase and drives
       the bias and ladder from that register; valid stays low for the
       conversion in which it changed and the next one.
     - Pending: a bench switching lp in each direction.
   * - S3
     - The distance outside the output code's bin lets a two-code error pass
       a 1.5 LSB row.
     - Medium
     - The code error is the difference between the output code and the
       ideal quantiser's code on the fitted line.
     - ``tests/test_codeerror.py`` (three codes off scores 2).
