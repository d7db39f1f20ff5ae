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
  p-input dynamic fine comparator with a tail current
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

=============================  =================  ===========================
condition                      value              note
=============================  =================  ===========================
supply vdd                     1.08 to 1.32 V     1.2 V typical
temperature                    -40 to 85 C
Vrefp, Vrefn                   1.0 V, 0 V
input common mode              0.5 V
input range, nominal           2 Vpp differential 1 LSB = 7.8125 mV
clock, 20 MS/s                 200 MHz            lp low
clock, 5 MS/s                  50 MHz             lp high
process corners                tt, ss, ff         ss at 1.08 V and -40 C,
                                                  ff at 1.32 V and 85 C
=============================  =================  ===========================

The measured input range is narrower than the nominal one. The top-plate
parasitic gives the codes a gain of G over the input, so the codes clamp at
0 and 255 for a differential input beyond +-1 V / G.
