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
 hamic_dac <-- t1..t15 (thermometer)       hamic_bias <-- iref: biases the OTA and the DAC units
 S_HN, S_HP (en_hld): inn and inp to ref in IDLE and every dead time
```

## Results

RESULTS_PLACEHOLDER

## Using it

Tools the project needs, on PATH: ngspice 45, Verilator, KLayout with the kit's Python (`$PYTHON_EXE`,
for the kit's PCells and its KLayout LVS deck), python3 with numpy, pytest, gdstk and matplotlib (`.ci/run`
installs the Python packages), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command (it runs the kit's KLayout DRC, Magic and Netgen). Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

- `make sim`: runs the channel's benches at tt (`signoff sim signoff/hamic.toml BENCH --corner tt`) and
  prints the table of rows with their limits and figures.
- `make test`: pytest, the decode logic's Verilator bench, `make well` (the op bench at ff_hot with the
  pseudo-resistors' n-well junctions, which `signoff` refuses in a cell netlist: the stand-in check of
  `signoff/pending`), `make gds`, the whole `signoff run signoff/hamic.toml`, `make drawn`, then prints
  `signoff/pending`. CI (`.ci/run`) runs it.
- `make gds`: the drawn leaves' layouts in `build/gds/CELL.gds` (`layout/hamic_layout.py`, gdstk and the
  kit's PCells); `make drawn`: `signoff run signoff/CELL.toml` of each drawn leaf (drc, lvs, pex and its
  own row); `make klvs`: the kit's KLayout LVS deck on each drawn leaf; `make plots-layout`: the PNGs in
  `docs/`.
- `make gmid`: regenerates the gm/ID tables and prints the OTA's sizes.
- `python3 -m measure.results`: the table above, from the last whole run's
  `build/signoff/hamic/spec/values.csv`.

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
- hamic_afe has an eighth enable, en_hld, for the hold switches of the second design review (R11).

## Contents

| path | what |
|---|---|
| `spice/` | one block a file: hamic_ota, hamic_pr, hamic_caps, hamic_tg, hamic_tg_lk, hamic_tgt and hamic_tgt_lk (T-switches), hamic_tgs, hamic_tgk (switch with keeper), hamic_bias, hamic_dac, hamic_rtest; hamic_afe (the channel) |
| `bench/` | plain ngspice decks: noise, ac, loop, step, power, inl, leak, modes, electrode, pr; the drawn leaves' own benches (caps, ron_*, ota_dc); fixtures.sp (electrodes, cell, pads, references) |
| `measure/` | Python that reduces the benches' waveforms (steps, corners, INL, loop gain, modes, noise split, electrode), the op bench (op_bench.py), the operating-point guard (dc.py), the results table |
| `layout/` | the gdstk script of the drawn leaves and its helpers (PCells, netlist sizes, KLayout LVS, plots) |
| `gmid/` | gm/ID sweeps of sg13_lv nmos and pmos at the three corners (tables committed with their generator); switch_sweep.py, the switches' device figures |
| `rtl/`, `tb/` | the decode logic (SystemVerilog) and its Verilator bench |
| `signoff/` | the locked limits (a copy of the lock), the channel's configuration, one configuration a drawn leaf, the pending list |
| `tests/` | pytest tests of the measurement and layout code; deliberate test bugs in `tests/faults/` |
| `docs/` | design log, review table (`review.md`), the second review's cases (`design_review.rst`), layout pictures |

The reasoning of the blocks follows "A 16-Channel CMOS Reconfigurable Recording Unit for Simultaneous
In-Vitro Microelectrode Array (MEA) and Current-Clamp (CC) Measurements" (sections 2.3.1 to 2.3.4);
its 0.18 um sizes are not used.
