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

The five-corner run (`signoff run signoff/hamic.toml` at 43c0ace, the lock's five corners and the range
rows) does not meet every row yet: what it missed is listed, row by row with its figure and cause, in
`signoff/pending` (design review R18 and R20 to R24; design log, items 78 to 84), read from the run's
finished bench folders: the run was stopped before its end, and its verdict was not seen. The table and figures
below are still those of the three-corner run at e636143, before the changes of items 78 to 83.

Figures of `signoff run signoff/hamic.toml` at commit e636143 (the clean-clone CI run; the run at c5ff4cd gave the same values), tabled by `python3 -m measure.results`.
hamic_caps, hamic_ota, hamic_pr and the switches are simulated from their drawn and extracted layouts;
hamic_bias, hamic_dac and hamic_rtest, not drawn, from their schematics, so signoff calls every row "on
the schematic" (netlist column). Rows with "(20)" give the range over 20 mismatch samples. Every row
is met at every corner it runs at, and the run's verdict is SIGNOFF PASS. The same run's faults: each of its six [[fault]] entries (five deliberate test bugs in `tests/faults/`)
is caught by the row it aims at.

| row | limit | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| noise | <= 8 uVrms | 5.069 | 4.791 | 6.286 | schematic |
| gain | 25 to 27 dB | 25.99 | 25.99 | 25.97 | schematic |
| f_hp | <= 10 Hz | 6.842 | 6.03 | 5.603 | schematic |
| f_lp | >= 10 kHz | 38.54 | 28.21 | 42.18 | schematic |
| phase_margin | >= 60 deg | 114.2 | 142.1 | 103.7 | schematic |
| step_ratio | 14.25 to 15.75 | 15.04 | 15.1 | 14.99 | schematic |
| power | <= 20 uW | 14.61 |  |  | schematic |
| model_noise | <= 15 % | 0.9055 | 0.8386 | 0.7405 | schematic |
| dac_inl (stretch) | <= 0.5 LSB | 0.007337 to 0.03108 (20) |  |  | schematic |
| dac_leak (stretch) | <= 200 pA |  |  | 43.41 | schematic |
| op_x | <= 100 mV | 48.13 to 60.98 (20) | 22.36 to 29.33 (20) | 61.95 to 93.97 (20) | schematic |
| op_y | <= 100 mV | 48.18 to 61.28 (20) | 22.35 to 29.42 (20) | 61.97 to 94.03 (20) | schematic |
| op_out | <= 100 mV | 0.202 to 9.993 (20) | 0.418 to 10.59 (20) | 1.218 to 24.99 (20) | schematic |
| op_tail_margin | >= 0 mV | 236.2 to 252.2 (20) | 89.63 to 98.66 (20) | 393.2 to 430.6 (20) | schematic |
| op_sink_margin | >= 0 mV | 40.91 to 70.92 (20) | 54.72 to 83.14 (20) | 22.72 to 60.97 (20) | schematic |
| power_ota_current | <= 11 uA | 10.83 | 10.81 | 10.77 | schematic |
| modes_gain_mea | 25 to 27 dB | 25.94 | 25.92 | 25.99 | schematic |
| modes_gain_cc | 25 to 27 dB | 26.08 | 26.07 | 26.14 | schematic |
| modes_gain_test | 25 to 27 dB | 25.91 | 25.94 | 25.88 | schematic |
| modes_icc1 | 1.8 to 2.2 nA | 2.032 | 2.01 | 2.071 | schematic |
| modes_icc2 | 3 to 5 nA | 4.03 | 4.004 | 4.041 | schematic |
| modes_icc15 | 29 to 31 nA | 29.98 | 29.96 | 29.58 | schematic |
| modes_cc_step1 | >= 30 mV | 35.44 | 36.17 | 34.6 | schematic |
| modes_cc_step2 | >= 30 mV | 32.92 | 34.72 | 32.24 | schematic |
| modes_kick_cc | <= 5 mV | 0.132 | 0.04183 | 0.1432 | schematic |
| modes_rec_cc15 | <= 50 ms | 16.3 | 7.697 | 23.67 | schematic |
| modes_recovery | <= 1 ms | 0 | 0 | 0 | schematic |
| el_i_mea | <= 100 pA | 3.022 | 0.2813 | 31.53 | schematic |
| el_i_mea_tt | <= 20 pA | 3.022 |  |  | schematic |
| el_i_ref | <= 100 pA | 1.578 | 0.1504 | 17.16 | schematic |
| el_i_ref_tt | <= 20 pA | 1.578 |  |  | schematic |
| el_i_we | <= 100 pA | 4.384 | 0.5965 | 43.4 | schematic |
| el_i_we_tt | <= 20 pA | 4.384 |  |  | schematic |
| el_i_ref_cc | <= 100 pA | 1.835 | 0.1739 | 19.75 | schematic |
| el_i_ref_cc_tt | <= 20 pA | 1.835 |  |  | schematic |
| f_hp_mismatch | <= 10 Hz | 4.968 to 6.627 (20) | 3.823 to 7.812 (20) | 2.798 to 6.219 (20) | schematic |
| step_ratio_mismatch | 14.25 to 15.75 | 14.81 to 15.21 (20) | 14.86 to 15.31 (20) | 14.83 to 15.17 (20) | schematic |
| model_gain | <= 0.3 dB | 0.001197 | 0.001375 | 0.0186 | schematic |
| model_fhp | <= 20 % | 0.56 | 0.6743 | 2.539 | schematic |
| model_flp | <= 20 % | 0.9053 | 0.2076 | 1.985 | schematic |
| model_dac1 | <= 2 % | 0.4028 | 0.1473 | 1.273 | schematic |
| model_dac15 | <= 2 % | 0.4079 | 0.1316 | 1.292 | schematic |
| seq_failures | <= 0 | 0 |  |  | configured |
| seq_setup_slack | >= 0 ns | 797 |  |  | configured |
| seq_hold_slack | >= 0 ns | 0.0851 |  |  | configured |
| seq_drc | <= 0 | 0 |  |  | configured |
| seq_route_drc | <= 0 | 0 |  |  | configured |
| seq_lvs | <= 0 | 0 |  |  | configured |
| seq_area | <= 42000 um2 | 3.087e+04 |  |  | configured |
| cosim_step_ratio | 14.25 to 15.75 | 14.91 |  |  | schematic |
| cosim_kick_cc | <= 5 mV | 0.04203 |  |  | schematic |
| cosim_kick_mea | <= 5 mV | 0.016 |  |  | schematic |
| cosim_dead | >= 2 us | 52 |  |  | schematic |
| cosim_mixed_sets | <= 0 ns | 0 |  |  | schematic |
| cosim_hold_overlap | <= 0 ns | 0 |  |  | schematic |
| cosim_rst_at_make | <= 0 | 0 |  |  | schematic |
| cosim_code_in_reset | <= 0.5 | 0 |  |  | schematic |
| klvs_mismatches | <= 0 | 0 |  |  | configured |

The datasheet (`docs/datasheet.md`, generated by `make datasheet` from the same run) gives each row with
its limit and state, the binding rows on the schematics as well, and the curves below.

![gain against frequency at the three corners](docs/ac_gain.png)

`docs/ac_gain.png` (`make plots`, from the run above): MEA-mode gain from the mea pin to col at tt,
ss_cold and ff_hot, with the -3 dB corners.

Electrode figures (stated, no row; the electrode bench of the same run, tt / ss_cold / ff_hot): gain
from behind the 1 nF electrode 24.39 / 24.24 / 24.51 dB and noise referred to it 5.25 / 4.92 / 6.63
uVrms; behind a 200 pF electrode 19.92 / 19.50 / 20.34 dB and 6.14 / 5.56 / 8.65 uVrms (the 200 pF input
divides the electrode's signal: R13).
Power by block (the power_split bench of the same run, at tt): OTA 12.99, bias 0.90, pseudo-resistors
0.053, DAC 0.060, switches 0.0001 uW, and the bench's 500 nA reference 0.60 uW, of 14.61 uW in all.
Drawn leaves (`make drawn`): every leaf's own configuration ends SIGNOFF PASS but hamic_caps (OPEN: the
kit's recommended MIM area per chip); `make klvs` reports 0 mismatches.

The Verilog-A model (`model/hamic.va`, milestone 3) against the transistors, same fixture (the model
bench of the same run, on the tables of `make model-params`): model_noise 0.91 / 0.84 / 0.74 % (at most
15) at tt / ss_cold / ff_hot; the other model rows are in the table above.

### The sequencer

`rtl/hamic_seq.sv` (sg13g2_stdcell, 1 MHz) holds the mode register and runs every mode change
break-before-make: code to 0; a cycle later the break (every mode switch open, S_RX and S_RY closed); the
hold switches on from the next cycle to a cycle before the make, after a programmable dead time (at least
3 cycles); the make under a programmable reset window; then the code, or in TEST the 0 / code toggle at a
programmable half period. Figures from the whole run above (`signoff run signoff/hamic.toml` at
e636143); `make seq` and `make flow` give the same figures alone:

| figure | limit | value |
|---|---|---|
| cycle-bench failures, twelve mode changes, three programmings | 0 | 0 |
| worst setup / hold slack at 1 MHz, slow and fast Liberty (flow bench) | >= 0 ns | 797.0 / 0.085 ns |
| kit DRC markers (density at chip level), router violations, kit LVS mismatches | 0 | 0, 0, 0 |
| die area | <= 42,000 um2 | 30,869 um2 |
| TEST step ratio, code 15 to 1, RTL driving the channel (cosim bench) | 14.25 to 15.75 | 14.91 |
| kick at the CC make on we / at the MEA make on mea | <= 5 mV | 0.042 / 0.016 mV |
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
