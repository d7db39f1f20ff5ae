# Sopsar

Sopsar is an 8-bit, 20 MS/s flash-SAR subranging ADC hard macro for the
baseband receive path of a radio in IHP SG13G2. It runs from one 1.2 V core
supply, converts a 2 Vpp differential input at 0.5 V common mode against
Vrefp = 1.0 V and Vrefn = 0 V, and has a 5 MS/s low-power speed selected by
the `lp` pin. A 2.5-bit flash with overlapping subranges sets the thermometer
groups of a segmented cap_cmim DAC in one step, and a 6-bit SAR with monotonic
downward switching resolves the binary capacitors. The controller corrects
the coarse decision with the fine code (code = 96 + 32k + F).

```
 vinp,vinn ──┬─[bootstrap x2]── top plates ─┬─ cdac P/N (128 Cu a side) ── cdac_drv (vrefp/vrefn)
             │                              └─ finecmp (p-input, tail) ──► NOR latch ─┐     ▲
             └─[coarse_th: 6 cap pairs]── 6 x strongarm ──► NOR latches ─────────────┤     │
 vrefp ─[ladder, rsil, 16 units]─ taps t3..t13, vcmc = t12                            ▼     │
 clk ─ sg13g2 buffers ─► sopsar_ctrl (SystemVerilog, d_cosim) ─► sg13g2 buffers ─► d[7:0], valid
 bias (constant-gm, start-up) ─ vbp ─► finecmp tail;   lp_q (registered lp) ─► bias, ladder
```

## 1. Results

The table gives every locked row with its result. The converter figures come
from the transistor schematic (no block is drawn yet), the flow figures from
the routed controller, and no figure comes from the model yet. Every figure
was made by `.ci/run` (pytest, then `signoff run signoff/sopsar.toml`) in a
clean clone of commit b9ff253 on this machine.

| row | figure | limit | result (typ / slow / fast) |
|---|---|---|---|
| code_error_typ | sine.code_err_lsb | at most 1 LSB, typ | 0 LSB |
| code_error | sine.code_err_lsb | at most 1.5 LSB | 0 / 0 / 0 LSB |
| code_error_mismatch | sine.code_err_lsb | at most 1.5 LSB, 5 samples | 1, 11, 17, 17, 2 LSB (unmet, pending) |
| code_error_lp | sine5.code_err_lsb | at most 1.5 LSB | 1 / 0 / 0 LSB |
| supply_ripple | ripple.code_dev_lsb | at most 1 LSB | 0 / 0 / 0 LSB |
| supply_ripple_mismatch | ripple.code_dev_lsb | at most 1 LSB, 5 samples | 0, 2.5, 0, 0, 1 LSB (unmet, pending) |
| bias_startup | startup.ibias_ratio | 0.9 to 1.1 | 0.9998 / 0.9995 / 0.9999 |
| fast28 (stretch) | sine28.code_err_lsb | at most 1 LSB, typ | 0 LSB |
| power_20 | sine.power_mw | at most 1.5 mW, typ | 0.183 mW |
| power_5 | sine5.power_mw | at most 0.5 mW, typ | 0.093 mW |
| ctrl_power_20 | flow.power_20_mw | at most 1.5 mW | 0.838 mW |
| ctrl_power_5 | flow.power_5_mw | at most 0.5 mW | 0.210 mW |
| power_20_total_mw (goal) | sum | at most 1.5 mW | 1.021 mW |
| power_5_total_mw (goal) | sum | at most 0.5 mW | 0.303 mW |
| logic_mismatches | logic.mismatches | 0 | 0 |
| logic_codes | logic.codes_checked | at least 256 | 1008 |
| logic_reset | logic.reset_unknowns | 0 | 0 |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 0.049 ns |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.179 ns |
| flow_violations | flow.violations | 0 | 0 |
| flow_period | flow.period_ns | at most 5 ns | 5.0 ns |
| model_enob, model_dnl, model_agreement | model, agree | | not built (pending) |

The flow's 15 whole-chip density findings are printed apart and not counted
as violations, because only the chip's fill can meet them.

The typical sine run also printed an aperture delay of 35 ps
(`sine.aperture_ps`), a peak vrefp-vrefn deviation of 0.44 mV at the fine
decisions (`sine.ref_dev_mv`), and sine28 a margin of 1.18 ns from the fine
decision to the register edge (`sine28.decision_margin_ps`).

Rows that are not met or not built yet are listed in `signoff/pending`, which
CI prints, together with the block budgets that are still missed.

### 1.1 Run time

A sine run at one corner took 10.6 minutes of CPU on one core
(`signoff sim signoff/sopsar.toml sine --corner typ --samples 0`, with other
simulations on the machine), against an aim of 10 minutes. In the CI run named
above the specification check took 2300 s (38 minutes) on 8 cores and the two
planted faults 659 s (11 minutes) more, so CI misses its 30 minute aim. Every
whole-converter transient took 10 to 13 minutes of CPU there, the flow 92 s
and the logic benches under a second.

## 2. Getting started

On a fresh machine of the kind this project runs on (IHP SG13G2 under
`$PDK_ROOT`, ngspice 45 with Verilator, and the `signoff` command):

```
make            # builds the tables and the controller, runs the sine bench at typical
make test       # pytest, then signoff run on every configuration in signoff/
```

`signoff` is the sign-off tool this project needs. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is on the pending list.

## 3. Contents

The project is laid out as follows.

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `sopsar` |
| rtl/ | the conversion controller and its co-simulation wrapper |
| tb/ | converter benches; tb/blocks/ holds the block benches, run with the development configurations tb/*.toml |
| sopsar/ | Python measurement code used as bench post-processing |
| tools/ | the gm/ID, switch and delay table sweep and the cdac netlist generator |
| tests/ | pytest cases and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review record and design notes |
