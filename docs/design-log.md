# HAMIC design log

Each design failure met, with its cause and its fix. Newest last. Figures name the run that gave them:
"hand run" is a scratch ngspice deck outside the repository on the kit's models; "signoff sim" is
`signoff sim signoff/hamic.toml BENCH --corner tt`.

## Session 1 (first cut of the channel at typical)

1. **Hand-run corner headers were wrong.** The lead's generator for the scratch headers passed its
   arguments one place off: `.temp tt` and `.param vdd=27|0|70`. Cause: argument order. Fix: regenerated;
   every figure measured with the broken headers (among them the DAC's first sigma(unit) of 0.65 %) was
   dropped and measured again.
2. **The input pair's gate current is 100 times the plan's budget.** The plan budgets 0.3 pA into x and
   y. The kit's sg13_lv PMOS (1.97 nm oxide) tunnels, at the plan's pair (768 um2 a side, 4 uA): net
   +17 / +29..39 / +10..50 pA at ss_cold / tt / ff_hot and gross (the shot-noise current) 22 / 88 /
   377 pA (hand runs of one device and of the OTA in a closed loop; op bench, signoff sim: 29 pA at tt).
   No pair size fixes it: the current scales with W (overlap tunnelling, about 0.2 pA/um at tt and
   0.9 pA/um at ff_hot) and rises with L (channel tunnelling), while the flicker line needs the area
   (hand-run sweep of W 192 to 1500 um, L 0.5 to 6 um). Two consequences:
   - shot noise: 20.7 / 11.0 / 43.8 uVrms at tt / ss_cold / ff_hot with Cs = 20 pF (OTA in a closed
     loop, ideal DC paths, hand run). Fix: Cs = 200 pF, Cf = 10 pF (gain still 20): 4.7 / 4.2 / 6.3
     uVrms in the same run. Cost: about 0.28 mm2 of cap_cmim for the two sides.
   - DC: the net current must leave x and y through the pseudo-resistors (next item).
3. **The plan's pseudo-resistor cannot carry the gate current.** Eight diode-connected 0.15/10 um PMOS
   (6.5 TOhm at tt, 240 TOhm at ss_cold, 75 GOhm at ff_hot, hand run) move x by 1.5 to 2 V with the
   currents above. Any unbiased (exponential) element carrying I has a drop of at least I r, so r cannot
   be high at ff_hot and the drop low at ss_cold at once (hand-run sweep of 1 to 3 devices, W 0.15 to
   2 um, L 0.13 to 10 um). First fix, at tt only: one 2/0.13 um device a side, 87 mV drop and
   3.3 GOhm at 32 pA (f_hp 4.8 Hz with Cf = 10 pF); it drops 0.62 V at ss_cold and falls to 0.05 GOhm
   (344 Hz) at ff_hot. The fix for the corners is a pseudo-resistor biased from a replica (the second
   review's case 2), under design.
4. **ngspice's gmin binds on the pseudo-resistor's well diode.** At the default 1e-12 S the simulator's
   conductance across the n-well junction is larger than the junction: R fell 19 times at tt. Fix:
   `gmin=1e-18` in `[spice] options`.
5. **signoff refuses the kit's n-well junction subcircuit.** `ddnwpsub` (the kit's n-well to substrate
   diode, in diodes.lib) stops every bench: "the schematic of hamic_pr has no .subckt ddnwpsub". The
   kit's `dantenna` and `dpantenna` pass. Cause: the sign-off tool. Fix: none in the tool (not ours to
   edit); the junction stays out of the simulated netlist, listed in signoff/pending with a 'tool:'
   reason.
6. **The DAC units mismatch 2.6 %, not 1 %.** The step ratio over 20 mismatch samples at tt spread from
   13.36 to 15.23 (sigma 0.38 = 14.5 sigma(unit), signoff sim step); the INL run gave DNL up to 0.09 LSB
   and an LSB of 1.75 to 1.95 nA. Cause: the unit source (4 x 2/10 um in series, 80 um2) in weak
   inversion, where the current follows VT mismatch at gm/ID 25. Fix: under design (a longer unit in
   stronger inversion).
7. **The modes bench counted its own test sine as a disturbance.** out carries the 10 mV response to the
   500 uV test sine, so "within 10 mV of vref" read 4.4 ms of recovery. Fix: out is averaged over one
   period of the sine before the test (measure/modes.py).
8. **Inner node names.** out is the net of hamic_afe that ties the OTA's output to the feedback network,
   so it is probed as v(xdut.xafe.out), not inside the open-loop cell. Fix in the op and modes decks.
9. **OTA (first cut, hand runs).** A single 150 um wide PMOS finger showed |VT| 0.2 V higher than 5 um
   fingers (the model's width scaling): fingers of at most 10 um. The sinks sat in triode (folding node
   0.1 V) until the triode device of the vbnc bias became a 2 x 0.15/10 um stack. The iref-side and
   vbpc-branch cascodes had no headroom at ss_cold: removed. idac moved 15 % over corners until every
   mirror used one segment width. Open-loop gain 62 dB at ff_hot (target 70) and output floor 0.453 V
   at ss_cold (budget 0.40) remain open: the sinks and cascodes at gm/ID 10 need about 0.21 V each.

## Session 2

10. **Item 6 was wrong: the DAC units match; the step bench started off its operating point.** The
    step-ratio spread of session 1 (13.36 to 15.23) came from one mismatch sample (13.35) in which out
    sat 0.38 V above vref at t = 0 and drifted through every window: the operating point had failed and
    ngspice's transient fallback left x far from its DC, which only the pseudo-resistor could restore.
    The other 19 lay within 14.82 to 15.21. Units measured alone (40 separate instances of the unit's
    source stack in one operating point, mos_tt_mismatch): sigma 0.2 to 0.5 % from 4 to 300 nA. Fix:
    the step bench enters TEST as the mode-change sequence does, S_RX and S_RY closed for 0.6 ms
    (hand run of that sample: 14.91). Over 20 samples: 14.84 to 15.20, sigma 0.10 (sigma(unit) about
    0.7 %). The inl bench had the same fault (one sample read INL 0.97 LSB: Cs carried 7 nA of x's
    drift into the held we); it now opens with the same 300 us reset: INL at most 0.03 LSB over 20.
11. **The DAC's unit was 1.94 nA, not 2.0.** Code 15 gave 28.87 nA at tt (modes), outside 30 +- 1 nA.
    Cause: the idac mirror (1:25.3 by W/L) sank 19.45 nA and the reference copies, drains on idac, sit
    at another VDS than the units. Fix: the idac mirror's 38 segments from 9.87 to 9.45 um (1:23.9):
    modes at tt 2.04 / 4.04 / 29.93 nA at codes 1 / 2 / 15; inl 1.98 to 2.02 nA a unit over 20 samples.
12. **'Timestep too small' at the iref node in the step bench.** With the reset window and the idac
    trim, 2 of 20 mismatch samples stopped at a code edge, ngspice naming xdut.iref; nothing moves at
    iref in a run that passes, so the trouble is numerical. Tried on the two samples, each failing:
    itl4 = 100, trtol = 1, chgtol = 1e-16, abstol = 1e-14, vntol = 1e-7, reltol = 1e-5, gmin 1e-15 and
    1e-16, rshunt = 1e15, tran step 0.2 us, maximum step 1 us, an ideal resistor for the bias's rhigh,
    0.5 pF on iref, 1 us code edges. What changed it is the ideal decoder's threshold: a tanh 0.2 of a
    code wide instead of 0.04 passes 20 of 20 with the decks' 10 ns code edges (signoff sim step), while
    1 us code edges with that threshold fail 16 of 20. Cause not found; the fixture's threshold is
    where it stands, and the fragility stays a known risk of the step and modes benches.
