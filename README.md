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

The table gives the figures of the locked rows that have been simulated. Every
figure comes from the transistor schematic (no block is drawn yet) and names
the run that made it.

| row | figure | limit | result | source and run |
|---|---|---|---|---|
| code_error_typ | sine.code_err_lsb | at most 1 LSB | 0 LSB | schematic, `signoff sim signoff/sopsar.toml sine --corner typ` |
| power_20 | sine.power_mw | at most 1.5 mW | 0.183 mW | schematic, same run |

Rows that are not met or not built yet are listed in `signoff/pending`, which
CI prints.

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
