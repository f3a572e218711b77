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
 mea o--[S_MEA]--+          +--------||---------+      S_MEA: T-switch (hamic_tgt)
                 | Cs 200 pF|                   |
 we  o--[S_WE]---+ inn --||-+ x ---(-)          |
  |              |               hamic_ota -----+ out --[S_COL]--o col (5 pF)
[S_CC]         [S_TR]   +-||-+ y ---(+)
  |              |      |    +-- Cf, hamic_pr and S_RY to vref
 iout      hamic_rtest  inp --[S_REF]--o ref
  |        100k to vss  inp --[S_TREF]-- vss
 hamic_dac <-- t1..t15 (thermometer)       hamic_bias <-- iref: biases the OTA, the DAC, the PR followers
 S_HN, S_HW, S_HP (en_hld): inn to ref and we, inp to ref, in IDLE and every dead time
```

## Results

Figures of `signoff run signoff/hamic.toml` at commit f195224, run by `.ci/run` on a clean clone (the
lock's five corners, 20 mismatch samples where a row asks for them, and the range rows at 1.08 and
1.32 V, 0, 35 and 70 C; 88 minutes on 8 cores), tabled by `python3 -m measure.results`. Its verdict is
SIGNOFF OPEN: all that failed is listed in `signoff/pending`, row by row with its figure and cause: the
op rows at ff_cold in two of 20 samples (R20), the range rows at ff, 35 C, 1.32 V, where the operating
point falls back to the simulator's transient start (R21), hold_we_step (R23), both CMRR rows (R22),
and one planted bug that its row does not catch at every corner. Only SIGNOFF PASS is signed off; this
design is not yet. The whole run at f9617e6 (the same circuit, the model's tables not yet remade) gave
the same figures in every row but the model rows, where model_fhp failed (design log, item 87).

hamic_caps, hamic_ota, hamic_pr and the switches are simulated from their drawn and extracted layouts;
hamic_bias, hamic_dac and hamic_rtest, not drawn, from their schematics, so signoff calls every row "on
the schematic" (netlist column). A row with "(N)" gives the range over N values: 20 mismatch samples,
or the range points of an `at` row; "no value" marks a corner where a run gave none.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | netlist |
|---|---|---|---|---|---|---|---|
| noise | <= 8 uVrms | 5.095 | 4.802 | 5.695 | 5.588 | 6.422 | schematic |
| gain | 25 to 27 dB | 26 | 26 | 25.99 | 25.99 | 25.99 | schematic |
| f_hp | <= 10 Hz | 4.087 | 6.453 | 7.578 | 5.357 | 7.428 | schematic |
| f_lp | >= 10 kHz | 37.89 | 26.77 | 28.6 | 50.14 | 41.08 | schematic |
| phase_margin | >= 60 deg | 115.2 | 129.2 | 132 | 106.4 | 105 | schematic |
| step_ratio | 14.25 to 15.75 | 15.03 | 15.04 | 14.95 | 15.01 | 15.05 | schematic |
| power | <= 20 uW | 14.61 |  |  |  |  | schematic |
| model_noise | <= 15 % | 1.097 | 1.337 | 1.316 | 0.8083 | 1.169 | schematic |
| dac_inl (stretch) | <= 0.5 LSB | 0.007927 to 0.0294 (20) |  |  |  |  | schematic |
| dac_leak (stretch) | <= 200 pA |  |  |  |  | 31.27 | schematic |
| op_x | <= 100 mV | 59.29 to 72.7 (20) | 25.68 to 30.59 (20) | 25.66 to 31.75 (20) | 74.97 to 96.28 (20) | 63.16 to 87.31 (20) | schematic |
| op_y | <= 100 mV | 59.33 to 72.64 (20) | 25.74 to 30.55 (20) | 25.71 to 31.7 (20) | 75.25 to 96.1 (20) | 63.44 to 87.23 (20) | schematic |
| op_out | <= 100 mV | 0.146 to 10.24 (20) | 0.112 to 4.01 (20) | 0.096 to 3.685 (20) | 0.514 to 197.7 (20) | 0.179 to 14.26 (20) | schematic |
| op_tail_margin | >= 0 mV | 220.7 to 238.1 (20) | 84.84 to 93.76 (20) | 118.9 to 129.1 (20) | 352.6 to 378.4 (20) | 398.4 to 427.1 (20) | schematic |
| op_sink_margin | >= 0 mV | 25.04 to 74.85 (20) | 25.29 to 73.58 (20) | 19.78 to 41.39 (20) | -79.43 to 53.93 (20) | 24.59 to 50.52 (20) | schematic |
| op_x_range | <= 100 mV | no value | no value | no value | no value | no value | none |
| op_out_range | <= 100 mV | no value | no value | no value | no value | no value | none |
| op_tail_margin_range | >= 0 mV | no value | no value | no value | no value | no value | none |
| op_sink_margin_range | >= 0 mV | no value | no value | no value | no value | no value | none |
| f_hp_range | <= 10 Hz | no value | no value | no value | no value | no value | none |
| power_ota_current | <= 11 uA | 10.82 | 10.76 | 10.86 | 10.77 | 10.81 | schematic |
| modes_gain_mea | 25 to 27 dB | 25.95 | 25.94 | 25.93 | 25.98 | 25.99 | schematic |
| modes_gain_cc | 25 to 27 dB | 26.08 | 26.07 | 26.06 | 26.14 | 26.17 | schematic |
| modes_gain_test | 25 to 27 dB | 25.94 | 25.95 | 25.9 | 25.89 | 25.88 | schematic |
| modes_icc1 | 1.8 to 2.2 nA | 2.035 | 2.009 | 2.04 | 2.046 | 2.074 | schematic |
| modes_icc2 | 3 to 5 nA | 4.035 | 4.003 | 4.059 | 4.018 | 4.053 | schematic |
| modes_icc15 | 29 to 31 nA | 30.04 | 29.96 | 30.31 | 29.62 | 29.7 | schematic |
| modes_cc_step1 | >= 30 mV | 36.31 | 36.3 | 36.14 | 34.16 | 34.13 | schematic |
| modes_cc_step2 | >= 30 mV | 34.38 | 34.45 | 33.73 | 31.55 | 31.48 | schematic |
| modes_kick_cc | <= 5 mV | 0.131 | 0.04183 | 0.1182 | 0.1386 | 0.1378 | schematic |
| modes_rec_cc15 | <= 50 ms | 14.03 | 10.72 | 13.26 | 17.79 | 20.96 | schematic |
| modes_recovery | <= 1 ms | 0 | 0 | 0 | 0 | 0 | schematic |
| hold_we_step | <= 5 mV | 6.831 | 8.8 | 2.388 | 7.132 | 5.046 | schematic |
| el_i_mea | <= 100 pA | 0.666 | 0.07174 | 0.5544 | 3.222 | 7.243 | schematic |
| el_i_mea_tt | <= 20 pA | 0.666 |  |  |  |  | schematic |
| el_i_ref | <= 100 pA | 0.3998 | 0.04554 | 0.814 | 1.829 | 5.011 | schematic |
| el_i_ref_tt | <= 20 pA | 0.3998 |  |  |  |  | schematic |
| el_i_we | <= 100 pA | 3.206 | 0.4917 | 6.905 | 12.24 | 31.27 | schematic |
| el_i_we_tt | <= 20 pA | 3.206 |  |  |  |  | schematic |
| el_i_ref_cc | <= 100 pA | 0.6575 | 0.06922 | 0.8481 | 3.178 | 7.611 | schematic |
| el_i_ref_cc_tt | <= 20 pA | 0.6575 |  |  |  |  | schematic |
| f_hp_mismatch | <= 10 Hz | 2.927 to 4.674 (20) | 5.503 to 7.321 (20) | 6.602 to 8.347 (20) | 0.4616 to 7.791 (20) | 5.562 to 7.991 (20) | schematic |
| step_ratio_mismatch | 14.25 to 15.75 | 14.93 to 15.26 (20) | 14.94 to 15.29 (20) | 14.91 to 15.2 (20) | 14.93 to 15.27 (20) | 14.93 to 15.22 (20) | schematic |
| model_gain | <= 0.3 dB | 0.005599 | 0.01014 | 0.01148 | 0.01002 | 0.002925 | schematic |
| model_fhp | <= 20 % | 0.7746 | 0.2064 | 0.2927 | 1.677 | 2.224 | schematic |
| model_flp | <= 20 % | 2.662 | 0.343 | 0.6796 | 4.534 | 3.801 | schematic |
| model_dac1 | <= 2 % | 0.263 | 0.06549 | 0.1129 | 0.5943 | 0.9181 | schematic |
| model_dac15 | <= 2 % | 0.2642 | 0.06267 | 0.1071 | 0.5912 | 0.9129 | schematic |
| seq_failures | <= 0 | 0 |  |  |  |  | configured |
| seq_setup_slack | >= 0 ns | 797 |  |  |  |  | configured |
| seq_hold_slack | >= 0 ns | 0.0851 |  |  |  |  | configured |
| seq_drc | <= 0 | 0 |  |  |  |  | configured |
| seq_route_drc | <= 0 | 0 |  |  |  |  | configured |
| seq_lvs | <= 0 | 0 |  |  |  |  | configured |
| seq_area | <= 42000 um2 | 3.087e+04 |  |  |  |  | configured |
| cosim_step_ratio | 14.25 to 15.75 | 15.11 |  |  |  |  | schematic |
| cosim_kick_cc | <= 5 mV | 0.0397 |  |  |  |  | schematic |
| cosim_kick_mea | <= 5 mV | 0.00762 |  |  |  |  | schematic |
| cosim_dead | >= 2 us | 52 |  |  |  |  | schematic |
| cosim_mixed_sets | <= 0 ns | 0 |  |  |  |  | schematic |
| cosim_hold_overlap | <= 0 ns | 0 |  |  |  |  | schematic |
| cosim_rst_at_make | <= 0 | 0 |  |  |  |  | schematic |
| cosim_code_in_reset | <= 0.5 | 0 |  |  |  |  | schematic |
| klvs_mismatches | <= 0 | 0 |  |  |  |  | configured |
| cmrr_50hz | >= 60 dB | 58 to 92.89 (20) | 59.61 to 88.61 (20) | 60.31 to 96.47 (20) | 46.16 to 70.47 (20) | 55.06 to 82.73 (20) | schematic |
| cmrr_1khz | >= 70 dB | 68.59 to 72.27 (20) | 62.27 to 67.49 (20) | 63.75 to 68.4 (20) | 68.03 to 81.05 (20) | 70.85 to 76.38 (20) | schematic |
| psrr_50hz | >= 60 dB | 76.99 | 75.18 | 73.3 | 78.47 | 74.44 | schematic |
| psrr_1khz | >= 60 dB | 76.93 | 74.88 | 73.13 | 79.64 | 77.81 | schematic |

The datasheet (`docs/datasheet.md`, generated by `python3 -m measure.datasheet`, as `make datasheet`)
gives each row of the same run with its limit and state, the binding rows on the schematics (`signoff
sim signoff/hamic.toml noise ac loop step power --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic
--samples 0` at f195224), and the curves below.

![gain against frequency at the five corners](docs/ac_gain.png)

`docs/ac_gain.png` (`make plots`, from the run above): MEA-mode gain from the mea pin to col at the five
corners, with the -3 dB corners. `docs/noise_density.png`, `docs/step.png`, `docs/dac.png` and
`docs/modes.png` come from the same run.

Electrode figures (stated, no row; the electrode bench of the same run, tt / ss_cold / ss_hot /
ff_cold / ff_hot): noise referred to a 1 nF electrode 5.27 / 4.93 / 5.83 / 5.90 / 6.77 uVrms, to a
200 pF electrode 6.15 / 5.52 / 6.47 / 7.48 / 8.72 uVrms (the 200 pF input divides the electrode's
signal: R13).
Power by block (the power_split bench of the same run, at tt): OTA 12.98, bias 0.91, pseudo-resistors
0.054, DAC 0.060, switches 0.0001 uW, and the bench's 500 nA reference 0.60 uW, of 14.61 uW in all.
Drawn leaves (`make drawn` in the same CI run): every leaf's own configuration ends SIGNOFF PASS but hamic_caps
(OPEN: the kit's recommended MIM area per chip) and hamic_pr (OPEN: pr_r at ff_hot, 1.71 GOhm against
1.8); `make klvs` reports 0 mismatches (row klvs_mismatches).

### The sequencer

`rtl/hamic_seq.sv` (sg13g2_stdcell, 1 MHz) holds the mode register and runs every mode change
break-before-make: code to 0; a cycle later the break (every mode switch open, S_RX and S_RY closed); the
hold switches on from the next cycle to a cycle before the make, after a programmable dead time (at least
3 cycles); the make under a programmable reset window; then the code, or in TEST the 0 / code toggle at a
programmable half period. Figures from the whole run above (`signoff run signoff/hamic.toml` at
f195224); `make seq` and `make flow` give the same figures alone:

| figure | limit | value |
|---|---|---|
| cycle-bench failures, twelve mode changes, three programmings | 0 | 0 |
| worst setup / hold slack at 1 MHz, slow and fast Liberty (flow bench) | >= 0 ns | 797.0 / 0.085 ns |
| kit DRC markers (density at chip level), router violations, kit LVS mismatches | 0 | 0, 0, 0 |
| die area | <= 42,000 um2 | 30,869 um2 |
| TEST step ratio, code 15 to 1, RTL driving the channel (cosim bench) | 14.25 to 15.75 | 15.11 |
| kick at the CC make on we / at the MEA make on mea | <= 5 mV | 0.040 / 0.0076 mV |
| dead time on the channel's enables; two sets on together; hold with an input switch; code in reset | >= 2 us; 0; 0; 0 | 52 us; 0 ns; 0 ns; 0 |

![the sequencer driving the channel](docs/seq_cosim.png)

`docs/seq_cosim.png` (`python3 -m measure.plot_cosim` on the cosim waveform of the run above): the
enables that the RTL drove through IDLE, MEA, CC and TEST, col and the code, and the change from MEA to
CC cycle by cycle.

## Using it

Tools the project needs, on PATH: ngspice 45, Verilator, KLayout with the kit's Python (`$PYTHON_EXE`,
for the kit's PCells and its KLayout LVS deck), python3 with numpy, pytest, gdstk and matplotlib (`.ci/run`
installs the Python packages), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command (it runs the kit's KLayout DRC, Magic and Netgen). Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

- `make sim`: runs the channel's benches at tt (`signoff sim signoff/hamic.toml BENCH --corner tt`) and
  prints the table of rows with their limits and figures.
- `make test`: pytest, the sequencer's Verilator cycle bench, `make model`, `make cosim-lib`, `make well` (the op bench at ff_hot with the
  pseudo-resistors' n-well junctions, which `signoff` refuses in a cell netlist: the stand-in check of
  `signoff/pending`), `make gds`, the whole `signoff run signoff/hamic.toml`, `make drawn`, the curves of `make plots` from
  that run into `build/plots` (`docs/` keeps the committed ones), then prints `signoff/pending`. CI (`.ci/run`) runs it.
- `make gds`: the drawn leaves' layouts in `build/gds/CELL.gds` (`layout/hamic_layout.py`, gdstk and the
  kit's PCells); `make drawn`: `signoff run signoff/CELL.toml` of each drawn leaf (drc, lvs, pex and its
  own row); `make klvs`: the kit's KLayout LVS deck on each drawn leaf; `make plots-layout`: the PNGs in
  `docs/`.
- `make flow`: the sequencer through OpenROAD-flow-scripts (`$FLOW_HOME`, `flow/config.mk`) into
  `build/flow`, then the kit's KLayout DRC and LVS decks on its GDS; prints slack, violations and area
  (about 4 minutes on 2 cores). `make cosim-lib`: the sequencer's d_cosim library for `bench/cosim.sp`
  (Verilator through ngspice's vlnggen), which `make sim` and `make test` build first.
- `make gmid`: regenerates the gm/ID tables and prints the OTA's sizes.
- `make model`: compiles the channel's Verilog-A model with OpenVAF to `build/model/hamic.osdi` (ngspice
  loads it with `pre_osdi`; its OSDI device takes hamic_afe's pins and a `.model` card of the corner's
  table). `make model-params`: regenerates `model/params_CORNER.txt` from the channel's operating point
  and its devices held there, on the netlists the sign-off simulates (`model/params.py`).
- `python3 -m measure.results`: the table above, from the last whole run's
  `build/signoff/hamic/spec/values.csv`.
- `make plots`, `make datasheet`: the datasheet's curves (`measure/plots.py`: docs/ac_gain.png,
  noise_density.png, step.png, dac.png, modes.png) and `docs/datasheet.md` (`measure/datasheet.py`) from
  the run folders of `RUN` (default `build/signoff/hamic/spec`, the whole run's) and the schematic run of
  `make datasheet-schematic`; neither simulates. `make datasheet-runs` runs the benches they read at the
  five corners, without mismatch, for use as `RUN=build/signoff/hamic.datasheet/spec`.

## Where the design departs from the plan or the specification's wording

- Cs = 200 pF and Cf = 10 pF, ten times the plan's: the input pair's gate tunnelling current (tens of pA
  in the kit's 1.97 nm oxide, not the plan's 0.3 pA) makes shot noise that only Cs divides. The array
  draws 0.42 mm2 of MIM with its dummy ring, over the kit's recommended MIM area per chip (MIM.gR, in
  `signoff/pending`).
- The pseudo-resistor carries that current: a chain of PMOS halves whose gates are held by NMOS source
  followers (bias line vbpr), each far from its current limit (`spice/hamic_pr.spice`).
- The input and test switches are NMOS T-switches and NMOS-weighted gates, not full transmission gates:
  at the 0.2 V bath a PMOS does not conduct, and off it tunnels into the 10 GOhm electrode (design log,
  items 35 to 39). S_COL, S_RX, S_RY and the hold switches stay transmission gates.
- hamic_afe has an eighth enable, en_hld, for the hold switches of the second design review (R11):
  S_HN and S_HP hold inn and inp at ref, and S_HW holds inn at we as well, so that a cell's seal, not
  the reference electrode's 1 GOhm, sets the level that inn meets at the CC make (design log, item 76).
- The OTA carries Cc, two 5 pF MIM units from its tail node to the folding node f1: under a common mode
  it draws from the mirror branch the current that Cf draws from out (design review R22; design log,
  item 82).

## Contents

| path | what |
|---|---|
| `spice/` | one block a file: hamic_ota, hamic_pr, hamic_caps, hamic_tg, hamic_tg_lk, hamic_tgt and hamic_tgt_lk (T-switches), hamic_tgs, hamic_tgk (switch with keeper), hamic_bias, hamic_dac, hamic_rtest; hamic_afe (the channel) |
| `bench/` | plain ngspice decks: noise, ac, loop, step, power, inl, leak, modes, electrode, hold (the break after a long recording), cmrr, psrr, pr, cosim (the sequencer's RTL through d_cosim, with its wrapper hamic_seq_cosim.v); the drawn leaves' own benches (caps, ron_*, ota_dc); fixtures.sp (electrodes, cell, pads, references) |
| `measure/` | Python that reduces the benches' waveforms (steps, corners, INL, loop gain, modes, noise split, electrode), the op bench (op_bench.py), the power split by block (power_split.py), the model bench (model_bench.py), the operating-point guard (dc.py), the results table, the datasheet's curves and generator (plots.py, datasheet.py; runs.py reads the runs) |
| `layout/` | the gdstk script of the drawn leaves (hamic_layout.py, with ota.py, pr.py, switches.py and tg.py) and its helpers (kit.py: PCells and GDS; netlist sizes, KLayout LVS, plots) |
| `gmid/` | gm/ID sweeps of sg13_lv nmos and pmos (tables of the first three corners committed with their generator; sweep.py holds all five corners' model sections, which model/params.py reads); switch_sweep.py, the switches' device figures |
| `model/` | the channel's Verilog-A model (hamic.va), its parameter generator (params.py) and one parameter table a corner |
| `rtl/`, `tb/` | the sequencer (SystemVerilog) and its Verilator cycle bench |
| `flow/` | the sequencer's OpenROAD flow on sg13g2_stdcell: config.mk, constraint.sdc, tracks, global routing, the kit's LVS (lvs.py) |
| `signoff/` | the locked limits (a copy of the lock), the channel's configuration, one configuration a drawn leaf, the pending list |
| `tests/` | pytest tests of the measurement and layout code; deliberate test bugs in `tests/faults/` |
| `docs/` | the datasheet (`datasheet.md`, generated) and its curves, design log, review table (`review.md`: every review's findings with the run that shows each), layout pictures |

The reasoning of the blocks follows "A 16-Channel CMOS Reconfigurable Recording Unit for Simultaneous
In-Vitro Microelectrode Array (MEA) and Current-Clamp (CC) Measurements" (sections 2.3.1 to 2.3.4);
its 0.18 um sizes are not used.
