# HAMIC: dual-mode recording channel (IHP SG13G2)

HAMIC is one recording channel, hard IP for an in-vitro cell-culture chip on IHP SG13G2 (sg13_lv MOS,
1.08 to 1.32 V, 0 to 70 C). A capacitively coupled amplifier (gain Cs/Cf = 20, 26 dB, 10 Hz to 10 kHz,
at most 8 uVrms input noise) records a microelectrode-array electrode (MEA mode), or records a cell that
its 4-bit thermometer DAC (2 nA units) current-clamps through a working electrode (CC mode). In TEST
mode the DAC drives an on-chip 100 kOhm rhigh resistor at the amplifier input, so a tester checks gain
and stimulus without electrodes.

```
                          hamic_pr (x to out), S_RX across it
                            +-------/\/\/-------+
                            |     Cf 10 pF      |
 mea o--[S_MEA]--+          +--------||---------+
                 | Cs 200 pF|                   |
 we  o--[S_WE]---+ inn --||-+ x ---(-)          |
  |              |               hamic_ota -----+ out --[S_COL]--o col (5 pF)
[S_CC]         [S_TR]   +-||-+ y ---(+)
  |              |      |    +-- Cf, hamic_pr and S_RY to vref
 iout      hamic_rtest  inp --[S_REF]--o ref
  |        100k to vss  inp --[S_TREF]-- vss
 hamic_dac <-- t1..t15 (thermometer)       hamic_bias <-- iref: biases the OTA and the DAC units
```

## Results (session 2)

Figures from the last `signoff run signoff/hamic.toml` of session 2 (the CI run on a clean clone after
the composite-device pseudo-resistor), on the schematic netlists (no layout yet);
rows that miss stand in `signoff/pending` with their reasons.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| noise, 10 Hz to 10 kHz | <= 8 uVrms | 4.99 | 4.41 | 6.69 |
| gain at 1 kHz | 25 to 27 dB | 25.98 | 25.98 | 25.96 |
| f_hp | <= 10 Hz | 3.80 | 6.23 | 9.01 |
| f_lp | >= 10 kHz | 59.2 | 58.0 | 56.0 |
| phase margin | >= 60 deg | 88.0 | 89.2 | 87.5 |
| TEST step ratio 15 / 1 | 14.25 to 15.75 | 14.98 | 14.97 | 14.95 |
| supply power | <= 20 uW (tt) | 14.56 | | |
| DAC INL, worst of 20 mismatch samples (stretch) | <= 0.5 LSB | 0.029 | | |
| zero-code DAC leakage (stretch) | <= 200 pA (ff_hot) | | | 74.6 |
| model noise agreement | <= 15 % | not built | not built | not built |

The project's own rows (op, modes, mismatch) are in `signoff/hamic.toml`; those not met are: the OTA's
sink margin at ss_cold (-22 mV), the MEA-mode gain and recovery at ff_hot (the MEA switch's gate
current drifts the electrode) and the CC step at code 2 at ff_hot (29.9 mV against 30). |out - vref|
over 20 mismatch samples at tt is 0.9 to 22.7 mV; a second draw is less kind (signoff/pending).

The plan's budgets did not survive the kit in two places (docs/design-log.md): the input pair's gate
tunnelling current is about 30 pA, not 0.3 pA, so the capacitors are ten times the plan's (Cs = 200 pF,
Cf = 10 pF), and the pseudo-resistor is a two-stage element whose gates are held by source followers,
so that it carries that current at every corner with a bounded resistance.

## Using it

Tools the project needs, on PATH: ngspice 45, Verilator, python3 with numpy and pytest, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Its last line is the verdict:
only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

- `make sim`: runs the channel's benches at tt (`signoff sim signoff/hamic.toml BENCH --corner tt`) and
  prints the table of rows with their limits and figures.
- `make test`: pytest on the measurement code, the decode logic's Verilator bench, `make well` (the
  op bench at ff_hot with the pseudo-resistors' n-well junctions, which `signoff` refuses in a cell
  netlist: the stand-in check of `signoff/pending`), the whole `signoff run signoff/hamic.toml`, then
  prints `signoff/pending`. CI (`.ci/run`) runs it.
- `make gmid`: regenerates the gm/ID tables and prints the OTA's sizes.

## Contents

| path | what |
|---|---|
| `spice/` | one block a file: hamic_ota, hamic_pr, hamic_caps, hamic_tg, hamic_tg_lk, hamic_tgt (T-switch), hamic_tgs, hamic_tgk (switch with keeper), hamic_bias, hamic_dac, hamic_rtest; hamic_afe (the channel) |
| `bench/` | plain ngspice decks: noise, ac, loop, step, power, inl, leak, op, modes, electrode; fixtures.sp (electrodes, cell, pads, references) |
| `measure/` | Python that reduces the benches' waveforms: steps, corners, INL, loop gain, modes, noise split |
| `gmid/` | gm/ID sweeps of sg13_lv nmos and pmos at the three corners (tables committed with their generator); switch_sweep.py, the switches' device figures |
| `rtl/`, `tb/` | the decode logic (SystemVerilog) and its Verilator bench |
| `signoff/` | the locked limits (a copy of the lock), the configuration, the pending list |
| `tests/` | pytest tests of the measurement code; deliberate test bugs in `tests/faults/` |
| `docs/` | design log, review table; `doc/design_review.rst`: the second review's cases |

The reasoning of the blocks follows "A 16-Channel CMOS Reconfigurable Recording Unit for Simultaneous
In-Vitro Microelectrode Array (MEA) and Current-Clamp (CC) Measurements" (sections 2.3.1 to 2.3.4);
its 0.18 um sizes are not used.
