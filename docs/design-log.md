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
13. **The ss_cold failure was the bias block, not the pseudo-resistor.** The op bench prints |x - vref|,
    and the 0.30 V at ss_cold is x 0.30 V *below* vref. At that point vbp = 0.96 V, vbnc = 0.07 V and
    the folding nodes sit at 0 V. Cause: vbp, vbnc and branch 3 form a loop with a zero-current state.
    The simulator's operating point fails at ss_cold, and its transient fallback ends there. Fix: XMS3
    (NMOS 1/1, drain vbp, gate vbn, source a3) bypasses the branch-3 cascode while a3 is low. In
    operation its VGS is 0.03 to 0.16 V, so it passes a few nA at most beside the cascode, and the sink
    stack still sets the 250 nA. A 0.15/10 device was too weak: it left a low-current state at
    ss_cold (vbnc 0.29 V). (hand runs; signoff sim op ss_cold)
14. **A gate biased from a vref-referred replica cannot reach 1.6 GOhm.** A PMOS whose gate is fixed
    and which carries DC current I in saturation has its source set by I. That gives r <= n UT / I:
    1.1 GOhm at tt (29 pA) and 0.8 GOhm at ff_hot (48 pA), whatever the replica's current. Cause: a
    fixed gate lets If rise as e^(V/nUT) with the node. Fix: refer each stage's gate to its own source,
    m, through an NMOS follower. The gate then follows m with a slope of 0.9, and If stays put.
    (hand analysis, checked on the element alone)
15. **One follower-biased stage cannot follow the gate current over corners.** The net gate current at
    x = vref goes 19 / 39.5 / 48 pA (ratio 0.48 : 1 : 1.24). A follower stage at fixed bias has If
    that goes about 1 : 1 : 2, and ss/tt times ff/tt stays near 1.9 for every geometry. A hand-run
    sweep of 192 combinations (follower W 0.15 to 4 um, L 0.13 to 2 um; PMOS L 0.5 to 8 um; 2 and
    8 nA) left at most 2 % margin. In the channel (hand runs with ideal sinks), f_hp reached 17 to
    23 Hz at ff_hot or 9.5 Hz at ss_cold. Fix: two stages in series with opposite corner behaviour,
    where the one with the lower If limits. A "soft minimum" was also tried: two followers in parallel
    on one vg. It fails because sharing the sink current halves If exactly where the two are equal,
    which is at tt.
16. **The input pair's gate current falls as x rises**, by 0.03 / 0.13 / 0.6 pA/mV: the drain-overlap
    part grows. At ff_hot it reaches zero at x = vref + 78 mV. The pseudo-resistor may therefore limit
    below the gate current: x settles where the two meet. This sets the design windows: tt needs If of
    at least about 29 pA for a shift under 100 mV, ss_cold needs If - I of at most about 9 pA for
    2.5 GOhm, and ff_hot tolerates any If under about 45 pA. (hand runs: x and y pinned at vref +
    delta)
17. **Lever (b), the folding-node potential, is too weak to use.** The net gate current moves by -1 /
    -0.2 / -4.5 pA per -10 mV of vbnc at tt / ss_cold / ff_hot. At ff_hot the sink margin is 14 mV, so
    there is no room. Not used; hamic_bias keeps vbnc as it was.
18. **The first vbpr mirror gave 25 % more current at ff_hot.** The sinks carried 7.8 / 9.0 / 11.3 nA.
    Cause: the 1 um / 4 um NMOS diode sat at VGS = 58 mV at ff_hot, under 4 UT, so its current lost
    14 % to VDS while the sinks (0.25 to 0.5 V across them) did not. The 16-unit PMOS stack itself is
    flat: 14.8 / 15.1 / 15.4 nA. Fix: long, narrow units, four 0.15/10 in series for a sink and four
    0.3/10 for the diode. This gives VGS 0.17 V at ff_hot and sinks of 7.35 / 7.54 / 7.75 nA.
19. **The operating point fails at ss_cold with NMOS follower sinks.** Newton, gmin stepping (dynamic
    and true) and source stepping all fail. The transient fallback (10 us) then stops in a state that
    is not DC: x near 0.2 V, with the TOhm nodes still moving. With ideal current sinks it converged.
    None of these helped: gmin 1e-14 to 1e-15, abstol 1e-14 to 1e-15, itl1, gminsteps, rshunt 1e13,
    optran with 1 ms steps (NaN), or a weak diode clamp across the cell. Fix, in part:
    `.nodeset v(c)=0.5` inside hamic_pr, on the node between the two current-limited stages. It is a
    starting guess; the solution found satisfies every node. With it, op, ac and noise converge at all
    three corners (no fallback in any run.log). Still open: the TEST-mode operating point (step bench)
    at ss_cold falls back, in the nominal run and in 4 of 20 mismatch samples. Which nodes the nodeset
    covers changes the outcome (c alone, c and vg, none) from one deck to another, so the cure is not
    a better guess. Cause, confirmed: the node c between the two current-limited stages. Stage 2 alone
    (no c, no nodeset) gives an operating point with no fallback in all four failing decks (op ss_cold,
    step ss_cold, step samples 3 and 16; hand runs of signoff's decks with the cell replaced). Taking
    the "lower of two" in series always leaves such a node, and two followers in parallel (item 15)
    do not give the lower of two. In the whole sign-off run of session 2 (the step bench now opens with
    its reset window) no bench's operating point fell back; the fragility stays.
20. **Mismatch: out runs to the floor when pr_x limits below pr_y.** In step mismatch sample 6 at tt,
    x = y = 0.572 V and out = 0.283 V. y settles where the gate current meets pr_y's If, and the OTA
    copies y to x. If pr_x's If is lower than that, pr_x saturates and out falls until the OTA's
    output stage stops it. Cause: with the stages near saturation at tt and ff_hot, the element has
    almost no resistance to a shortfall in current. Its small devices (follower 0.18 um2, PMOS
    0.68 um2) give If a spread of tens of percent. The row op_out_mismatch (|out - vref| over 20
    mismatch samples at tt, op bench) came with this cell: 4.9 to 235 mV, 6 of 20 outside 100 mV.
    Open, in signoff/pending. Tried, not kept: every device made of four of the same fingers (4x the
    area, lengths 1.4 / 5.3 um to keep If): the corners held in hand runs, but the op, ac and noise
    benches at ss_cold fell back to the transient start (item 19); and pr_x made stronger than pr_y
    (stage 2 L 3.5 um on pr_x): f_hp at ff_hot 11.5 Hz (hand run).
21. **modes at ff_hot: the MEA pad drifts by 1.5 V/s after S_MEA closes.** The same drift is in the old
    design (mea 0.063 -> 0.076 V over 10 ms). Cause: S_MEA's NMOS (hamic_tg, 2.4/0.25, gate at 1.32 V)
    tunnels 0.94 nA from its gate into the channel at ff_hot, which charges the electrode's 1 nF (hand
    run, op in MEA mode, @[ige]). With the old 340 Hz f_hp the drift was filtered. At 8.8 Hz it reaches
    out times 20, spoiling the 1 kHz lock-in (gain_mea 13.9 dB) and the recovery (4.5 ms). This is not
    in hamic_pr; it belongs to hamic_tg (on-state gate current into the electrode).

22. **The planted inputs-swapped fault was not caught.** With the OTA's inputs swapped the ac bench's
    post found no low-pass corner at tt and ff_hot and exited 1, so the gain row had no value there and
    the fault check counted an error, not a failure. Cause: measure/corners.py raised for a missing
    corner and so printed nothing, not even the gain it had. Fix: the post prints the gain and each
    corner it finds, and names a corner it cannot find ("flp_khz not measured: ..."), which leaves that
    row without a value (a failure in signoff) and the gain row judged on its value.
23. **The n-well junctions, checked outside the sign-off tool.** signoff refuses ddnwpsub (item 5), so
    `make well` (measure/well.py) runs the op bench at ff_hot with a ddnwpsub on each of hamic_pr's two
    wells (estimates before layout): 0.51 pA a cell with the first cell's small wells; 1.9 pA a cell with
    item 24's larger devices (3 x 56 and 3 x 16 um), x 43.9 mV from vref against 44.9 mV without. A first stand-alone deck of the two diodes read 5.3 pA: it ran at ngspice's default
    gmin, whose 1e-12 S across each of the kit diode's four parts carried the difference (0.18 pA for
    the smaller well at gmin = 1e-18, as in the project's options).
24. **The pseudo-resistor ran at its current limit, so mismatch let out run away (item 20).** One stage's
    current limit If spread 20 % (stage 1) and 29 to 31 % (stage 2), one sigma, over 40 to 60 separate
    instances in one operating point at tt (hand run): its 0.18 um2 followers alone have about 9 mV of
    sigma(VT). Fix: every device a composite of the unit geometry (followers 4 in series x 4 in
    parallel, PMOS four 0.15 um fingers, 26 um long in stage 1 and 6 um in stage 2), which keeps the
    corner shape of If and cuts its spread to 7 to 9 %; and both stages below their limit at the
    operating point (stage 1 at 0.83 of If at tt), so that out - vref is the difference of two drops at
    one current. The .nodeset of item 19 is gone. Figures (signoff run, session 2): op_out_mismatch 0.9
    to 22.7 mV over 20 samples at tt (was 4.9 to 235 mV, 6 outside); x 35 / 72 / 45 mV above vref at
    ss_cold / tt / ff_hot; f_hp 6.2 / 3.8 / 9.0 Hz; noise 4.41 / 4.99 / 6.69 uVrms. Tried, not kept:
    PMOS composites in series (every operating point fell back); parallel followers at 16 times the
    current (4 of 23 decks fell back); three stages of 13 + 13 + 6 um (every converged sample of two
    draws within 15 mV, but 7 of 43 decks fell back). Still open: the node between two current-limiting
    stages makes the operating point a lottery: on a second draw (signoff sim op --seed 2, not a row) 7
    of 20 samples fell back to the transient start and one converged sample sat at 98.8 mV (stage 1 of
    pr_x at its limit): signoff/pending, pr_mismatch_margin. The spread floor of 6 to 10 % is not
    understood: the kit's m copies share one mismatch draw, so the parallel fingers, written with m,
    do not average in simulation. cc_step2 at ff_hot fell to 29.9 mV (30.1 before): the 1 to 3 ms
    window droops with f_hp 9.0 Hz there (signoff/pending).

## Corners and mismatch

25. **The pseudo-resistor's operating point: a node between two drains, and PMOS stacks.** Review R9,
    R15, R16. The cell of item 24 had 26 um devices (the kit's sg13_lv models are fitted to 10 um at
    most), stage 1 at 0.83 of its limit at tt, f_hp 9.0 Hz at ff_hot, and its operating point fell back to
    ngspice's transient start in the ss_cold nominal op deck and in every ss_cold mismatch sample of the
    op bench (`signoff sim signoff/hamic.toml op --corner ss_cold -j 2`: every sample x 290 mV, out 157
    to 200 mV from vref). Attempts, each on the channel's own op decks (signoff sim op, then the same
    decks with the cell swapped):
    - Two balanced stages of new geometry (a wide 1.0 um PMOS stage whose If falls at ff_hot, and a
      narrow-PMOS stage whose If falls at ss_cold): the corners fitted (x 62 mV at tt, 52 mV at ff_hot),
      but 12 of 21 tt decks and all 21 ss_cold decks fell back. A .nodeset on the inner nodes (c1, m1,
      m2, vg1, vg2; then with a and b too) changed nothing useful (11 of 20 tt samples fell back).
    - Cause, isolated by swapping one instance at a time: one balanced stage always converged; two in
      series failed, mostly in pr_y (y carries the gate current); and so did one stage whose PMOS were
      twelve devices in series (15 of 20 ss_cold samples). The nodes that break the operating point lie
      between two drains (c1 between stages, the inner nodes of a PMOS stack), where the only conductance
      is that of channels that may both be in saturation or off during gmin and source stepping.
    - Fix: a chain of source-referenced halves, a - E - m1 - P1 - m2 - P2 - m3 - P3 - b. Each Pk has its
      source and well on mk and its gate one follower VGS below mk, so it limits the current a to b at
      Ifk; E (a to m1, gate vg1) conducts from its source a without limit. Three limited halves in
      series put each one far from its limit, every device is one 10 um PMOS (or parallel fingers), and
      there is no node between two drains. The corner shape comes from the followers and the PMOS width:
      halves 1 and 2 (0.3 um, W/L 8 followers) If 143 / 65 / 41 pA at ss_cold / tt / ff_hot, half 3
      (4 x 0.15 um, W/L 0.125 followers) 29 / 60 / 139 pA; r 2.28 / 2.22 / 2.60 GOhm at 18 / 30 / 18 pA,
      I/If at most 0.62 (`signoff sim signoff/hamic.toml pr --corner CORNER`). A .nodeset on a, b, m1 to
      m3 and vg1 to vg3 from the cell's DC took the fallbacks of the default draw from 3 of 63 op decks
      to 2 of 63. Channel figures in item 26.
    Still open (signoff/pending, pr_op_fallback): the operating point falls back in a few mismatch decks,
    2 of 63 op decks on the default draw (tt samples 3 and 20), 1 of 63 with --seed 1 (ss_cold sample
    5) and 6 of 63 with --seed 2 (tt samples 1 and 8, ss_cold samples 5, 8, 16 and 20); no nominal deck
    of the op, ac and noise benches falls back.
26. **The channel with the chain of halves** (signoff sim signoff/hamic.toml BENCH --corner CORNER -j 2;
    default draw unless named). At ss_cold / tt / ff_hot: x 32.4 / 66.1 / 55.5 mV over vref, out 0.3 /
    1.4 / 11.6 mV (op); over 20 mismatch samples x 28.4 to 38.7 / 62.4 to 74.9 (converged decks) / 37.0
    to 76.8 mV and out at most 7.1 / 16.4 / 19.8 mV. f_hp 5.14 / 5.20 / 6.09 Hz, over 20 samples at
    ff_hot 4.34 to 7.15 Hz (row f_hp_mismatch; the tt run's 20 samples held 3.8 Hz and up except in its
    two fallen-back decks, 19.9 Hz at most); gain 25.98 / 25.99 / 25.97 dB, f_lp 58.1 / 59.2 / 56.0 kHz
    (ac); noise 4.44 / 4.97 / 6.63 uVrms (noise); step ratio 15.03 / 14.99 / 14.98, over 20 samples
    14.84 to 15.24 / 14.80 to 15.18 / 14.81 to 15.14, no deck fallen back (step, the TEST-mode operating
    point at ss_cold included); phase margin 89.2 / 88.0 / 87.5 deg (loop, --samples 0; its tt deck
    fell back). modes at ff_hot (--samples 0): cc_step2 31.5 mV (29.9 with item 24's cell), gain_mea
    17.5 dB (item 21: S_MEA's gate current, not this cell). make well: x, y, out 54.7 / 54.7 / 11.3 mV
    with 1.53 pA of junction current a cell at ff_hot.
