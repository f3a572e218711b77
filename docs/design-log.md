# HAMIC design log

Each design failure met, with its cause and its fix. Newest last. A figure names the run that gave it,
a committed bench through `signoff sim signoff/hamic.toml BENCH --corner CORNER` (with `--samples N` or
`--seed N` where named) or `signoff run signoff/hamic.toml`. Items 1 to 24 were found with exploratory
decks that are not kept in the repository; their findings stand, and only figures that a committed bench
gives are quoted.

## First cut of the channel at typical

1. **Corner headers of the exploratory decks were wrong.** Their generator passed its arguments one place
   off (`.temp tt`, `.param vdd=27|0|70`). Fix: regenerated; every figure measured with them was dropped.
2. **The input pair's gate current is about 100 times the plan's budget.** The plan budgets 0.3 pA into x
   and y. The kit's sg13_lv PMOS (1.97 nm oxide) tunnels tens of pA at the plan's pair (768 um2 a side,
   4 uA): the op bench prints ig_pa (30 pA a side at tt). No pair size fixes it: the current scales with W
   (overlap tunnelling) and rises with L (channel tunnelling), while the flicker line needs the area.
   Two consequences:
   - shot noise: the gross gate current (several times the net) integrates on x and y as 1/f^2 and is
     input-referred through 1/Cs; with Cs = 20 pF it alone broke the noise row. Fix: Cs = 200 pF,
     Cf = 10 pF (gain still 20); the noise bench's split prints the line ("OTA gate current"). Cost:
     about 0.28 mm2 of cap_cmim for the two sides.
   - DC: the net current must leave x and y through the pseudo-resistors (next item).
3. **The plan's pseudo-resistor cannot carry the gate current.** Diode-connected PMOS stacks are TOhm
   elements: with tens of pA they move x by volts. Any unbiased (exponential) element carrying I drops at
   least I r, so r cannot be high at ff_hot and the drop low at ss_cold at once. Fix: a biased
   pseudo-resistor (items 14 to 24).
4. **ngspice's gmin binds on the pseudo-resistor's well diode.** At the default 1e-12 S the simulator's
   conductance across the n-well junction exceeded the junction's and cut R many times. Fix: `gmin=1e-18`
   in `[spice] options`.
5. **signoff refuses the kit's n-well junction subcircuit.** `ddnwpsub` (the kit's n-well to substrate
   diode, in diodes.lib) stops every bench: "the schematic of hamic_pr has no .subckt ddnwpsub". The kit's
   `dantenna` and `dpantenna` pass. Cause: the sign-off tool. Fix: none in the tool (not ours to edit); the
   junction stays out of the simulated netlist, listed in signoff/pending with a 'tool:' reason, and
   `make well` checks it (item 23).
6. **The DAC units seemed to mismatch 2.6 %.** The step ratio over 20 mismatch samples at tt spread from
   13.36 to 15.23 (`signoff sim ... step --samples 20`). Item 10 found the cause in the bench.
7. **The modes bench counted its own test sine as a disturbance.** out carries the 10 mV response to the
   500 uV test sine, so "within 10 mV of vref" read milliseconds of recovery. Fix: out is averaged over
   one period of the sine (measure/modes.py).
8. **Inner node names.** out is the net of hamic_afe that ties the OTA's output to the feedback network,
   so it is probed as v(xdut.xafe.out), not inside the open-loop cell. Fix in the op and modes decks.
9. **OTA first cut.** A single 150 um wide PMOS finger showed a |VT| far higher than 5 um fingers (the
   model's width scaling): fingers of at most 10 um. The sinks sat in triode until the triode device of
   the vbnc bias became a 2 x 0.15/10 um stack. The iref-side and vbpc-branch cascodes had no headroom at
   ss_cold: removed. idac moved over corners until every mirror used one segment width. The output floor at
   ss_cold stayed open (item 25).

## The channel at the three corners

10. **Item 6 was the step bench, not the DAC: it started off its operating point.** The one sample at
    13.35 had out 0.38 V above vref at t = 0, drifting through every window: its operating point had
    failed and ngspice's transient fallback left x far from its DC. Fix: the step bench enters TEST as the
    mode-change sequence does, S_RX and S_RY closed for 0.6 ms: 14.84 to 15.20 over the 20 samples
    (sigma 0.10, so sigma(unit) about 0.7 %). The inl bench had the same fault (one sample read INL
    0.97 LSB); it now opens with a 300 us reset: INL at most 0.03 LSB over 20 samples.
11. **The DAC's unit was 1.94 nA, not 2.0.** Code 15 gave 28.87 nA at tt (modes bench), outside 30 +- 1 nA.
    Cause: the idac mirror and the DAC's reference copies, drains on idac, sit at other VDS than the units.
    Fix: the idac mirror's 38 segments from 9.87 to 9.45 um (1:23.9): 2.04 / 4.04 / 29.93 nA at codes 1 /
    2 / 15 at tt (modes bench); 1.98 to 2.02 nA a unit over 20 samples (inl bench).
12. **'Timestep too small' at the iref node in the step bench.** With the reset window and the idac trim,
    2 of 20 mismatch samples stopped at a code edge, ngspice naming xdut.iref; nothing moves at iref in a
    run that passes, so the trouble is numerical. Tried on the two samples, each failing: itl4 = 100,
    trtol = 1, chgtol = 1e-16, abstol = 1e-14, vntol = 1e-7, reltol = 1e-5, gmin 1e-15 and 1e-16,
    rshunt = 1e15, smaller and larger time steps, an ideal resistor for the bias's rhigh, 0.5 pF on iref,
    1 us code edges. What changed it is the ideal decoder's threshold: a tanh 0.2 of a code wide instead of
    0.04 passes 20 of 20 (`signoff sim ... step --samples 20`). Cause not found; a known risk of the step
    and modes benches.
13. **A zero-current state of the bias loop at ss_cold.** x read 0.30 V below vref at ss_cold with vbp near
    vdd, vbnc 0.07 V and the folding nodes at 0 V: vbp, vbnc and branch 3 form a loop with a zero-current
    state, and the transient fallback of a failed operating point ended there. Fix: XMS3 (NMOS 1/1, drain
    vbp, gate vbn, source a3) bypasses the branch-3 cascode while a3 is low; in operation it passes a few
    nA beside the cascode. A 0.15/10 device was too weak.
14. **A gate biased from a vref-referred replica cannot reach 1.6 GOhm.** A PMOS whose gate is fixed and
    which carries DC current I in saturation has its source set by I, so r <= n UT / I: about 1 GOhm at
    the gate currents of tt and ff_hot, whatever the replica's current. Fix: refer each stage's gate to its
    own source, m, through an NMOS follower; the gate follows m and If stays put.
15. **One follower-biased stage cannot follow the gate current over corners.** The net gate current goes
    about 0.48 : 1 : 1.24 over ss_cold / tt / ff_hot; a follower stage at fixed bias has If going about
    1 : 1 : 2 for every geometry tried (follower W 0.15 to 4 um, L 0.13 to 2 um; PMOS L 0.5 to 8 um; 2 and
    8 nA). Fix: two stages in series with opposite corner behaviour, where the one with the lower If
    limits. Two followers in parallel on one vg ("soft minimum") fail: sharing the sink current halves If
    exactly where the two are equal.
16. **The input pair's gate current falls as x rises** (the drain-overlap part grows), so the
    pseudo-resistor may limit below the gate current at x = vref and x settles where the two meet.
17. **The folding-node potential is too weak a lever** on the gate current to use; vbnc is kept for the
    OTA's margins.
18. **The first vbpr mirror gave 25 % more current at ff_hot.** Cause: its NMOS diode sat under 4 UT of
    VGS at ff_hot and lost current to VDS where the sinks did not. Fix: long, narrow units, four 0.15/10 in
    series for a sink and four 0.3/10 for the diode.
19. **The operating point fails at ss_cold with NMOS follower sinks.** Newton, gmin stepping and source
    stepping all fail, and the transient fallback stops in a state that is not DC (x near 0.2 V). None of
    gmin 1e-14 to 1e-15, abstol 1e-14 to 1e-15, itl1, gminsteps, rshunt 1e13, optran or a diode clamp
    across the cell helped. A `.nodeset` on the node between the two current-limited stages helped some
    decks and not others. Cause: that node (stage 2 alone always converged). Item 24 and the items under
    "Corners and mismatch" follow it up.
20. **Mismatch: out runs to the floor when pr_x limits below pr_y.** y settles where the gate current meets
    pr_y's If, and the OTA copies y to x; if pr_x's If is lower, pr_x saturates and out falls to the OTA's
    floor. Its small devices gave If a spread of tens of percent: |out - vref| over 20 samples at tt was
    4.9 to 235 mV, 6 outside 100 mV (op bench, `--samples 20`).
21. **modes at ff_hot: the MEA pad drifts after S_MEA closes.** S_MEA's NMOS (hamic_tg, gate at 1.32 V)
    tunnels about a nA from its gate into the channel at ff_hot, which charges the electrode's 1 nF. With
    f_hp near 9 Hz the drift reaches out times 20: gain_mea 13.9 dB and recovery 4.5 ms at ff_hot (modes
    bench). It belongs to the input switches (second design review, R10).
22. **The planted inputs-swapped fault was not caught.** With the OTA's inputs swapped the ac bench's post
    found no low-pass corner and exited 1, so the gain row had no value there and the fault check counted
    an error, not a failure. Fix: the post prints the gain and each corner it finds, and names a corner it
    cannot find ("flp_khz not measured: ..."), so the gain row is judged on its value.
23. **The n-well junctions, checked outside the sign-off tool.** signoff refuses ddnwpsub (item 5), so
    `make well` (measure/well.py) runs the op bench at ff_hot with a ddnwpsub on each of hamic_pr's wells
    (estimates before layout) and judges x, y and out as the op rows do. A stand-alone deck of the diodes at
    ngspice's default gmin read several times their current: the 1e-12 S across each of the diode's parts
    carried the difference.
24. **The pseudo-resistor ran at its current limit, so mismatch let out run away (item 20).** Fix: every
    device a composite of the unit geometry, which cut the If spread, and both stages below their limit at
    the operating point: |out - vref| 0.9 to 22.7 mV over 20 samples at tt; x 35 / 72 / 45 mV above vref at
    ss_cold / tt / ff_hot; f_hp 6.2 / 3.8 / 9.0 Hz; noise 4.41 / 4.99 / 6.69 uVrms (`signoff run`). Tried,
    not kept: PMOS composites in series and parallel followers at 16 times the current (operating points
    fell back), three stages (operating points fell back). Left open: on another draw (`signoff sim
    ... op --seed 2 --samples 20`) operating points fell back to the transient start and one converged
    sample sat at 98.8 mV; stage 1 ran at 26 um, longer than the models are fitted for (second design
    review R9, R15, R16).

## Corners and mismatch

25. **The OTA's mirror-side cascode had no room at ss_cold (design review R17).** op_sink_margin read
    -22 mV at ss_cold. Cause: not the output but the mirror branch: the NMOS cascode XMC1 drains into d1,
    the gate of the low-voltage cascode mirror, which sits one load VSG below vdd (0.43 V at ss_cold), and
    at gm/ID 10 that cascode needs 0.19 V; d1 - f1 was 0.165 V. Wider cascodes alone (4x and 8x W/L,
    replica scaled) moved the folding nodes up by 90 mV through the Sooch bias and took the room from the
    sinks instead (xmc1 -51 mV, then -34 mV at ss_cold). Fix: cascodes 10.4 / 10 um (gm/ID about 16,
    VDSsat about 0.13 V) with the replica at 1:6 (1.733 / 10 um), the replica's triode stack 0.23 um wide
    to put the folding nodes back at 0.28 V, and the load mirror twice as wide (23 um, VSG 80 mV lower,
    d1 higher). Least margins, sinks / mirror cascode / output cascode / tail: 76 / 84 / 87 / 84 mV at
    ss_cold, 62 / 256 / 79 / 219 at tt, 48 / 420 / 60 / 427 at ff_hot (op bench, corner by corner, at
    the commit that made the change). Gain, noise and phase margin moved by at most 0.01 dB, 0.03 uVrms
    and 2 degrees (`signoff sim signoff/hamic.toml ac noise loop --corner tt,ff_hot`).
26. **The kick at the CC make read the make's switching spike.** With the hold switches in (inn at ref
    through each dead time), the modes bench's kick_cc_mv still read 61 mV at tt: we jumps for about
    10 ns when S_CC and S_WE close, as iout (floating at about 1.1 V at code 0, about 0.1 pF) shares its
    charge with the 0.5 pF pad; it carries some tens of fC, which the membrane (20 pF behind 10 MOhm)
    sees as microvolts. The second review's kick (72 to 124 mV, 8 to 24 pC) was the slow step from a
    floating inn. Fix in measure/modes.py: we is taken as its 1 us mean, which keeps the slow step and
    leaves out the spike, and the bench also prints the membrane's excursion over the 2 ms after the
    make (kick_cell_mv, the fixture's cell node). Second cause, in the bench: a hold of one cycle is far
    shorter than the hold switch's Ron x Cs (about 6 us at tt); the dead time is now 52 cycles with the
    hold on for 50 (`signoff sim signoff/hamic.toml modes --corner tt`: kick_cc_mv 4.97, kick_cell_mv
    1.59). At ff_hot it reads 97 mV: ref itself sits 0.10 V under the bath, pulled through its 1 GOhm by
    the off TEST switches' leakage (second review R10, the electrode DC), and the hold copies ref to inn.
27. **The MEA lock-in window ran past the break.** measure/modes.py ended the MEA recording 5 ms after
    S_RX opened, which with the longer dead time fell 0.15 ms after the MEA to CC break (0.10 ms before),
    and gain_mea read 25.66 dB at tt against 25.86. Fix: the recording also ends at the next break (en_rst
    closing): 25.98 dB at tt.
28. **CC recovery after code 15 (design review R14).** Code 15 puts 30 mV on we, 0.6 V at out: out clips at
    its floor and the feedback pseudo-resistor carries its current limit onto x for as long as the code
    stays. When the code returns to 0, out is left tens of mV from vref and returns with the high-pass time
    constant R Cf (about 48 ms at tt), not in the 6 ms that the bench first watched ("still 22.9 mV out at
    the end of the 6.0 ms window"). The CC mode now runs 50 ms after the code-15 step, and the row
    modes_rec_cc15 asks for the return within 10 mV of vref inside it: 25.5 ms at tt, 17.7 ms at ss_cold;
    at ff_hot out settles 17 mV above vref in CC and never enters the band (the electrode DC, item 26)
    (`signoff sim signoff/hamic.toml modes --corner tt,ss_cold,ff_hot`). The CC recording range stays that
    of the specification, 1 to 4 mV at we (codes 1 and 2).

## The drawn leaves

The drawn leaves (layout/hamic_layout.py; `make gds`). Figures: `signoff run signoff/hamic_<cell>.toml`
(drc, lvs, pex and the leaf's row), `make klvs` (the kit's KLayout LVS deck), and `signoff sim
signoff/hamic.toml BENCH --corner tt -j 2` on the extracted leaves.

29. **hamic_caps breaks the kit's recommended MIM area (MIM.gR), by design.** The kit recommends at
    most 174,800 um2 of MIM per chip; the array draws 419,200 um2 (84 active units of 3,327 um2 and a
    ring of 42 dummies). Cause: the architecture's Cs = 200 pF and Cf = 10 pF a side need 279,500 um2
    of cap_cmim alone (1.5 fF/um2), 1.6 times the recommendation before any dummy; Cs cannot shrink
    (the pair's gate-current shot noise falls only as 1/Cs, item 2). Not fixed in the layout: a
    recommended rule that the specified capacitors exceed; open in signoff/pending
    (hamic_caps:drc:hamic_caps/MIM.gR), to be weighed against the chip's other MIM. Every other rule
    of the kit's deck passes.
30. **Via arrays too dense (V3.b1, V4.b1).** The first array drew its Via3 and Via4 arrays at 0.26 um
    space: 7,905 violations, since the kit asks 0.29 um between vias in an array of more than 3 x 3.
    Fix: 0.30 um space for Via1 to Via4 (layout/geom.py); drc then left MIM.gR alone.
31. **Two pSD regions 0.2 um apart in the switch (pSD.b).** The pass PMOS and the inverter's PMOS,
    each the kit's PCell with its own pSD, left a gap under the 0.31 um rule. Fix: one pSD rectangle
    joins them (hamic_tg_lk, hamic_tg).
32. **The kit's KLayout LVS found an empty schematic and tap devices.** Its reader takes the kit's
    devices as M and C lines (the kit symbols' lvs_format); the simulation netlists call the models as
    subcircuits (X lines), which it read as calls of empty circuits: one mismatch, the top circuit.
    It also extracts each ntap1 and ptap1 as a device between the tie and the body. Fix (layout/klvs.py):
    the kit's devices' X lines are read as M or C lines, and the ties are taken as wires, as signoff's
    own lvs takes them; nothing else is changed. Then 0 mismatches on hamic_caps, hamic_tg_lk and
    hamic_tg (make klvs). Checked that it catches faults: XMN's width 0.15 -> 0.2 um in the netlist
    gave 11 mismatches, a and b swapped with the inverter's source on vdd gave 6.
33. **Side y's Cf reads 0.36 % above side x's.** Extracted at tt (bench caps): Cs 200.50 / 200.49 pF,
    Cf 10.027 / 10.063 pF, Cs/Cf 19.995 / 19.923 (x / y); ratio_err_pct 0.39 / 0.35 / 0.43 at tt /
    ss_cold / ff_hot against the row's 1 %. Cause: in the extracted netlist (signoff run
    signoff/hamic_caps.toml, netlists/hamic_caps.spice) y couples 64 fF to vref, which is in parallel
    with Cf_y: the vref wire runs under y's columns and the dummy ring, tied to vref, surrounds the
    array; x couples 28 fF to out, in parallel with Cf_x.
    Side x sets the MEA gain (25.984 dB at tt on the extracted array, 25.983 on the schematic). Not
    changed in this cut: moving y's bus off the ring, or the ring to another net, would even the sides.
34. **op_out_mismatch failed once the leaves were drawn: an operating point that fell back.** On the
    extracted caps and switches, sample 14 of 20 at tt read out 322.7 mV from vref (signoff run
    signoff/hamic.toml; signoff sim signoff/hamic.toml op --corner tt --samples 20 -j 2). Cause: that
    sample's operating point was not found; ngspice fell back to its transient start, whose figures
    are not DC figures, as in samples 9, 15 and 20 (the other 19 within 0.3 to 50.3 mV). The DC
    solution does not depend on capacitance, but the fallback's transient does, and which samples fall
    back moves with any change of the netlist: the schematics with only x's and y's 20 fF loads
    removed fell back in samples 3, 9, 17 and 20 (worst 97.1 mV, --schematic); the commit before the
    drawn leaves in samples 2 and 6 (worst 62.8 mV). It is the open operating-point fragility of the
    pseudo-resistor (second review R9; signoff/pending, pr_mismatch_margin), not a layout effect. Not
    fixed here; in signoff/pending until the pseudo-resistor's repair removes the fallbacks.

## The input switches

35. **The input switches drove DC into the electrodes (second review, R10).** S_MEA and S_REF were
    hamic_tg, a 2.4 / 0.25 um NMOS with its gate at vdd and its channel at the 0.2 V bath; its gate
    tunnels 95 / 9 / 940 pA at tt / ss_cold / ff_hot into the channel (`python3 gmid/switch_sweep.py`),
    and at DC all of it leaves through the electrode. Cause: gate area and length. At the same width
    L = 0.13 um tunnels 8 times less than L = 0.25 um and conducts better (reverse short-channel
    effect), and the current falls faster than the width: 0.3 / 0.13 um tunnels 1.5 / 0.14 / 15 pA
    with Ron 3.8 / 6.7 / 2.9 kOhm. Fix: S_MEA an NMOS T-switch of two 0.3 / 0.13 um devices
    (hamic_tgt, Ron x Cs pole 106 / 59 / 137 kHz), S_REF and S_WE one 0.3 / 0.13 um NMOS (hamic_tgs).
    The DC currents out of the pins, with the pins at the bath (electrode bench, `signoff sim
    signoff/hamic.toml electrode --corner tt,ss_cold,ff_hot`): mea 3.2 / 0.30 / 32.9 pA, ref 1.7 / 0.17 /
    18.4 pA in MEA mode; we 4.4 / - / 43.6 pA and ref 2.0 / - / 21.4 pA in CC mode at code 0 (ss_cold:
    item 38). f_lp fell from 59.2 / 58.0 / 56.0 to 38.7 / 28.5 / 41.6 kHz and noise is 5.16 / 4.73 /
    6.80 uVrms (`signoff sim signoff/hamic.toml noise ac --corner tt,ss_cold,ff_hot`).
36. **S_TR and S_TREF leaked the electrodes' current to vss.** Off, a minimum NMOS with 0.2 V on its
    drain and its gate and source at 0 V carries 1.6 pA at tt and 141 pA at ff_hot
    (`gmid/switch_sweep.py`); S_TR sits between inn and the test resistor, S_TREF between inp and vss,
    so in MEA mode that current came through S_MEA and S_REF out of the electrodes. Fix: both are
    T-switches (hamic_tgt, minimum NMOS) whose middle node is tied to vref while off: the inner NMOS then
    has its gate 0.2 V below its source (0.39 pA at ff_hot), and the outer one leaks from vref.
37. **The off S_MEA was not isolated (second review, R12).** leak.sp and inl.sp (bench/cc_held.sp) now
    carry the MEA electrode on mea with its far side 0.1 V below the bath. With the T-switch (middle node
    on ref while off) the inner NMOS has about 0 V across it: dac_leak 43.6 pA at ff_hot (74.6 before,
    with a bare mea pad; `signoff sim signoff/hamic.toml leak --corner ff_hot`), dac_inl at most
    0.041 LSB over 20 samples of seed 1 at tt (`signoff sim signoff/hamic.toml inl --corner tt`),
    modes_icc1 2.041 / 2.016 / 2.065 nA (`signoff sim signoff/hamic.toml modes --corner
    tt,ss_cold,ff_hot`). The leak deck's operating point fell back to ngspice's transient start at tt with
    the electrode's 10 GOhm alone on mea; leak.sp holds mea at the electrode's DC by an ideal 1e9 H
    inductor across it. The same inductor in cc_held.sp stopped one inl sample with "timestep too small"
    at a code edge, so inl.sp has none.
38. **Operating points of the electrode bench.** With the electrodes' own DC (mea through the fixture's
    10 GOhm, ref through 1 GOhm) the MEA-mode operating point fell back to the transient start at tt or
    ss_cold, from one netlist variant to the next. Tried: two channels in one deck (one per electrode):
    fell back at tt; ideal selector switches (sw): off in the ac analysis; selector resistors 1 Ohm /
    1e15 Ohm and 1 Ohm / 1e12 Ohm: the operating point after the swap fell back at ss_cold; a start with
    the pins clamped, then opened: fell back at tt; .nodeset on x, y, out: fell back at tt. Kept: mea held
    at the bath at DC by an ideal 1e9 H inductor (noiseless, 63 GOhm at 10 Hz), ref at the bath through
    a 0 V source (as the noise and ac benches), and the 200 pF electrode as an alter of the fixture's
    double layer, which leaves the operating point unchanged. Still open: at ss_cold the CC-mode operating
    point falls back in the electrode and leak decks since S_CC got its keeper (item 39); it converged
    with hamic_tg_lk as S_CC, and not with a 1 um long keeper nor with a PMOS keeper. MEA-mode figures
    at ss_cold from the same run's log (before the fallback): i_mea 0.30 pA, i_ref 0.17 pA, gain behind
    1 nF 24.25 dB, behind 200 pF 19.55 dB. The post fails on any fallback, so electrode has no figures at
    ss_cold (signoff/pending). The loop deck at ss_cold also falls back with these switches (pm 149 deg
    printed, not a DC figure): the lottery of item 24, which the pseudo-resistor's redesign (second
    review, R9) addresses.
39. **The kick at we at the CC make (second review, R11).** With the hold switches and the new input
    switches, kick_cc_mv read 54.9 / 47.9 / 63.4 mV at tt / ss_cold / ff_hot (`signoff sim
    signoff/hamic.toml modes --corner tt,ss_cold,ff_hot`, S_WE as hamic_tgs). Attempt 1, S_WE from
    the minimum gate to 0.3 um (so that Cs takes the charge within nanoseconds): 63.4 mV at ff_hot, no
    change. Cause, from that run's waveform: we jumps by 63 mV within 10 ns of the make while inn moves
    by 9 mV in 20 ns, that is about 1.7 pC; the DAC's output iout has no DC path while S_CC is off, its
    zero-code leakage charges it toward vdd, and S_CC brings that charge onto we. Attempt 2, fix: a
    keeper in S_CC (hamic_tgk: a minimum NMOS from iout to we while off). What remained at ff_hot was the
    electrodes' DC in IDLE: ref sat millivolts above the bath (1 GOhm times the gate currents of the on
    hold switches and the off switches' leakage), and so did mea (10 GOhm times the T-switch's PMOS
    overlap current and its outer NMOS leaking from the middle node at vref). Attempt 3: the T-switch NMOS only. Attempt 4: S_MEA's
    middle node on ref (not vref) while off, so that its outer NMOS has no voltage across it. Kept:
    all four; kick 0.27 / 0.13 / 4.62 mV (`signoff sim signoff/hamic.toml modes --corner
    tt,ss_cold,ff_hot`); modes_gain_mea 25.91 / 25.91 / 25.95 dB and modes_recovery 0 ms at every corner.
    The hold switches stay the minimum hamic_tg_lk: a stronger hold pulls inn to ref, which is the one
    of the two electrodes further from the bath in IDLE.

## The pseudo-resistor

40. **The pseudo-resistor's operating point: a node between two drains, and PMOS stacks.** Review R9,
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
      to 2 of 63. Channel figures in item 41.
    Still open (signoff/pending, pr_op_fallback): the operating point falls back in a few mismatch decks,
    2 of 63 op decks on the default draw (tt samples 3 and 20), 1 of 63 with --seed 1 (ss_cold sample
    5) and 6 of 63 with --seed 2 (tt samples 1 and 8, ss_cold samples 5, 8, 16 and 20); no nominal deck
    of the op, ac and noise benches falls back.
41. **The channel with the chain of halves** (signoff sim signoff/hamic.toml BENCH --corner CORNER -j 2;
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

## Corners and mismatch, the channel after the repairs

42. **The CC recovery row measured against vref, where out does not settle at ff_hot.** With the chain
    pseudo-resistor and the new switches, out's DC in CC mode at ff_hot lies about 16 mV from vref (the
    op bench prints out_shift_mv 15.8 at ff_hot in MEA mode: the two cells' drops differ), so out never
    entered item 28's 10 mV band around vref and rec_cc15_ms was not printed there, although out had
    long returned from the code-15 step. The band now sits around out's own settled level, its mean
    over the last 2 ms of the 50 ms CC tail, taken only if out moved by less than 2 mV over the last
    5 ms and lies within 100 mV of vref (the output's room); otherwise nothing is printed. This measures
    the return from the stimulus, which is what R14 asks, and no longer the DC offset, which the op
    rows judge. Figures: 17.4 / 8.2 / 27.0 ms at tt / ss_cold / ff_hot (`signoff sim
    signoff/hamic.toml modes --corner tt,ss_cold,ff_hot --samples 0`).
43. **The kick at the CC make at ff_hot is the reference electrode's DC offset.** kick_cc_mv reads 0.84 /
    0.11 / 10.5 mV at tt / ss_cold / ff_hot, kick_cell_mv 0.33 / 0.24 / 3.3 mV (same run). Cause, from
    the ff_hot waveform: the hold switches hold inn at ref, and ref sits 11 mV above the bath in IDLE
    at ff_hot, because the gates of the switches that touch ref (the two hold switches on, the tie device
    of S_MEA's T-switch, the off S_REF) tunnel some 11 pA into the reference electrode's 1 GOhm; we sits at
    the bath through the cell's 1 MOhm seal, so the make moves we by the difference. Attempts recorded in
    item 39 (a wider S_WE; a keeper on S_CC; NMOS-only T-switches; S_MEA's middle node on ref) and item
    26 (a hold long against Ron x Cs). Open, listed in signoff/pending: the way on is less gate current
    into ref in IDLE (hold devices of less gate area or gate drive), or a hold level taken from we.
44. **Operating points that fell back under mismatch: ngspice's Newton iteration limit.** With the chain
    pseudo-resistor (item 40) 3 of 20 op decks at tt still fell back to the transient start (samples 4, 7
    and 20; `signoff sim signoff/hamic.toml op --corner tt`). In each, the log shows dynamic gmin, true
    gmin and source stepping failing in turn. More gmin and source steps (gminsteps, srcsteps 200) did
    not help; raising the plain Newton limit itl1 from 100 to 1000 made all three converge directly, and
    then all 60 samples of the op bench at the three corners (`signoff sim signoff/hamic.toml op --corner
    tt,ss_cold,ff_hot`: x 31.6 to 97.4 mV, out 0.1 to 36.1 mV from vref, least sink margin 29.2 mV).
    Fix: `itl1=1000` in `[spice] options`. The figures are those of the same solution: it satisfies every
    node; the limit only lets Newton reach it from the zero start.
45. **The op bench read the OTA's devices by their schematic names**, which the extracted OTA does not
    have (its fingers are renumbered devices); every sample stopped with "no such device" once the OTA was
    drawn. Fix: the op bench is a command bench (measure/op_bench.py) that finds the OTA's tail, pair,
    sinks and cascodes in the netlist being simulated by their connections and probes each finger; the
    same deck serves `make well`. Same figures as the plain deck on the schematic.

## The drawn OTA

46. **hamic_ota: the pair's full-size dummies made the channel's operating point fall back.** The first
    cut ended each row of the pair with a dummy as large as a pair device (16 fingers; DUMMY_FINGERS =
    16 in layout/ota.py): 64 shorted fingers in the extracted netlist, every terminal on t. With the
    drawn OTA in the channel the loop bench's operating point fell back to ngspice's transient start
    at tt and at ss_cold; ff_hot converged (`signoff sim signoff/hamic.toml loop --corner
    tt,ss_cold,ff_hot -j 2`). Cause: not a current (a shorted device carries none) but ngspice's Newton
    path to the TOhm nodes x and y, which the added devices change: the pseudo-resistor's
    operating-point fragility (item 34, second review R9). At 04ee868, with the OTA's schematic, the
    same bench falls back at ss_cold. Fix: dummies of two fingers, which is what an end finger's
    neighbourhood needs (the next gate at the same pitch, the same distance to the Activ and well
    edges); the loop then converges at all three corners (item 48). The fragility stays open
    (signoff/pending, pr_mismatch_margin).
47. **The op bench cannot run on the drawn OTA** (fixed by item 45). bench/op.sp reads the OTA's devices by their
    schematic names (@n.xdut.xafe.xch.xota.xm1a.nsg13_lv_pmos[ige]; [vds] and [vdss] of the sinks, the
    cascodes and the tail). The extracted OTA is Magic's netlist of single fingers, which signoff
    renumbers (X0 to X375), so every op deck stops with "no such device or model name"
    (`signoff sim signoff/hamic.toml op --corner tt -j 2`: 20 of 20 samples). Not fixed in this change
    (the bench belongs to the op rows): the op rows stand in signoff/pending until the bench reads the
    OTA's nets (t, f1, f2, d1 and out are nets of the drawn cell; v(xdut.xafe.xch.xota.t) reads) or
    takes its device figures from a --schematic run.
48. **The channel on the extracted OTA.** Rows of the channel with the OTA drawn (its [[cell]] layout
    key in signoff/hamic.toml) against its schematic at 04ee868, both with the caps and switches
    extracted (`signoff sim signoff/hamic.toml ac noise loop --corner tt,ss_cold,ff_hot -j 2`):

    | figure | tt schematic / drawn | ss_cold schematic / drawn | ff_hot schematic / drawn |
    |---|---|---|---|
    | noise, uVrms | 5.029 / 4.876 | 4.449 / 4.418 | 6.699 / 6.240 |
    | gain, dB | 25.991 / 25.991 | 25.993 / 25.994 | 25.985 / 25.985 |
    | f_hp, Hz | 3.334 / 4.017 | 6.009 / 6.207 | 7.261 / 6.144 |
    | f_lp, kHz | 59.31 / 59.45 | 57.45 / 57.56 | 57.14 / 57.23 |
    | phase margin, deg | 86.99 / 86.85 | fell back / 88.30 | 86.27 / 86.14 |

    The whole run with the OTA drawn (`signoff run signoff/hamic.toml -j 2`) gives the same figures
    and, on the rows that simulate the whole channel, step_ratio 15.00 to 15.07 at the three corners
    and power 14.59 uW at tt. Gain, f_lp and phase margin move by at most 0.14 kHz and 0.13 degrees.
    f_hp and the noise follow the DC level of x and y, set by the pair's gate current through TOhm,
    which moves with any change of the netlist (item 34): f_hp at tt read 3.80 Hz on the schematics
    (the README of commit f7d1bca) and 3.33 Hz once the caps and switches were drawn (04ee868). They are
    not a figure of the OTA's wiring, whose DC is that of its devices. The OTA alone: open-loop gain
    76.48 / 76.56 / 75.24 dB at tt / ss_cold / ff_hot (`signoff run signoff/hamic_ota.toml`, row
    ota_a0, at least 60 dB); 1,367 fF of wiring, of it 162 fF on each input (120 fF to t: the gate
    buses and poly bars over the pair's n-well, beside several pF of gate) and 4.5 fF on out. Cw_oo
    (50 fF) stays in spice/hamic_afe.spice: it is the wire from the OTA's out pin to Cf, S_RX, S_COL
    and the feedback pseudo-resistor in the level above, which is not drawn.
49. **hamic_ota's placement, and what it does not reach.** The pair is a common centroid in both
    directions (rows A B B A and B A A B; each column holds one device of each side); the load
    mirror's halves are interdigitated 1 2 2 1 in one row. The folding sinks are six rows of one
    device each (ng = 22, 228.7 um by 1.4 um), interleaved 1C 2C 2B 1B 1A 2A: three devices a side
    cannot share a centroid in six rows, and the sides' centroids lie a third of a row pitch (1.6 um)
    apart; splitting each sink into two PCells would reach a common centroid but change the devices
    that LVS compares. The kit's KLayout LVS matches the OTA with 0 mismatches (make klvs); on copies
    of the netlist it found XM1A's gate moved to inp (6 mismatches) and XMN1B's width 30.25 -> 31 um
    (5 mismatches).
50. **The planted inputs-swapped fault is not caught: its operating point falls back.** In that run the
    fault check ota_inputs_swapped found no pass-to-fail on the gain row: with positive feedback the
    ac deck's operating point fell back to the transient start at tt, so the post printed nothing and
    the row counted an error, not a failure. At 04ee868 (the OTA's schematic) the same check errs the
    same way at ss_cold (`signoff run signoff/hamic.toml --only faults -j 2` at that commit); tt and
    ff_hot printed the faulted gain there. Cause: the operating-point fragility at x and y (items 34,
    35), under a fault that drives out to a rail. Not fixed here; the fault and its bench are not
    this change's.

## The drawn switches

The input switches of the second review's repair, drawn by layout/switches.py (called by
layout/hamic_layout.py; `make gds`): hamic_tgs by the transmission-gate drawer of hamic_tg; hamic_tgt,
hamic_tgt_lk and hamic_tgk as one column of switch devices on one gate line (en rows below, enb rows
above, the PMOS on top in the inverter's n-well row; the net that every device touches on one strap at
the right), beside the inverter's column. Each passes drc, lvs and pex in its own configuration
(`signoff run signoff/hamic_<cell>.toml`), and `make klvs` reads 0 mismatches on all seven drawn leaves.
Checked that klvs catches a fault in the new cells: hamic_tgt's tie NMOS gated by en in the netlist gave
9 mismatches, hamic_tgk's keeper at 0.3 um gave 11. Ron at 0.2 V on the extracted cells (tt / ss_cold /
ff_hot, each configuration's ron row): hamic_tgs 3.74 / 6.68 / 2.91 kOhm, hamic_tgt 7.47 / 13.36 /
5.81, hamic_tgt_lk 8.45 / 15.21 / 7.05, hamic_tgk 4.23 / 7.60 / 3.52; areas 17.0 / 22.1 / 21.8 /
19.5 um2. The channel at tt with them extracted (`signoff sim signoff/hamic.toml ac electrode --corner
tt -j 2`, against the same with --schematic): gain 25.989 / 25.989 dB, f_lp 38.51 / 38.97 kHz, f_hp
3.31 / 3.37 Hz, i_mea 2.97 / 3.18 pA (item 52).

51. **The T-switches' port pads under the Metal1 area rule (M1.d).** The first hamic_tgt and
    hamic_tgt_lk failed drc with 3 violations each (`signoff run signoff/hamic_tgt.toml`): a, b and tie
    each stand on one device's left S/D pad only, 0.16 x 0.26 um = 0.04 um2 of Metal1 against the
    kit's 0.09 um2. In the gates (hamic_tg, hamic_tgk) a pad is strapped to its neighbours and the
    strap has the area. Fix: a left pad strapped to no neighbour gets a Metal1 stub 0.35 um to the
    left, which carries its port's pin; drc then passed on both.
52. **The electrode bench's CC-mode operating point fell back at tt on the extracted switches.** With
    the four switch cells extracted, `signoff sim signoff/hamic.toml ac electrode --corner tt -j 2`
    gave no electrode figures: in CC mode dynamic gmin stepping, true gmin stepping and source
    stepping all failed, and ngspice took its transient start (i_we read 18,933 pA, not a DC figure).
    MEA mode converged (i_mea 2.97 pA, i_ref 1.58 pA, against 3.18 and 1.72 on the schematics, the
    same command with --schematic). Cause: the lottery of item 38, not one cell: with hamic_tgt or
    hamic_tgk alone back on its schematic (that [[cell]] taken out of a copy of the configuration)
    it converged; with hamic_tgs or hamic_tgt_lk alone back it did not. The extracted devices differ
    from the schematic ones only in their drawn junction areas and perimeters, and by picofarads of
    wiring, which leave the DC solution where it was. Tried on the CC-mode deck (the run's own
    run.sp, CC part alone): gminsteps = 100 fell back as before; srcsteps = 100 fell back and then
    stopped with "timestep too small"; itl1 = 1000 (Newton's iterations before any stepping, default
    100) converged in Newton's own iterations. Kept: `option itl1=1000` in bench/electrode.sp. On the
    extracted cells (`signoff sim signoff/hamic.toml electrode --corner tt,ss_cold,ff_hot -j 1`)
    every operating point now converges, ss_cold too (open since item 38): i_mea 2.97 / 0.27 / 31.0 pA,
    i_ref 1.58 / 0.15 / 17.2 pA, i_we 4.29 / 0.58 / 42.4 pA, i_ref_cc 1.83 / 0.17 / 19.7 pA; gain
    behind 1 nF 24.39 / 24.24 / 24.53 dB. On the schematics (--schematic) ss_cold still falls back.
    The same lottery held elsewhere, and not only with the switches: on the configuration as it was
    before them (caps, hamic_tg and hamic_tg_lk extracted; a copy of signoff/hamic.toml without the
    four switch [[cell]] entries) the loop deck fell back at tt and the op deck in 5 of 20 samples at
    tt (`signoff sim CONFIG loop modes --corner tt,ff_hot -j 1`, `signoff sim CONFIG op --corner tt
    -j 1`); with the switches extracted the whole run had the loop at tt and 7 of 20 op samples fall
    back. Kept also: itl1 = 1000 in the [spice] options of signoff/hamic.toml. `signoff run
    signoff/hamic.toml -j 2` then finds every corner's operating point in loop, electrode and the
    rest, and 19 of 20 op samples at tt (sample 16 falls back); phase margin 114.4 / 142.5 / 103.8 deg.
    The op figures of the samples that converged both ways agree within 1.1 mV (out 0.3 to 55.6 mV
    from vref with itl1 on the switches extracted, 0.8 to 32.5 mV on the 15 that converged without
    it on the copy).
53. **modes_kick_cc reads 9.73 mV at ff_hot on the extracted leaves** (at most 5; 0.73 at tt), from
    `signoff run signoff/hamic.toml -j 2`. Not the switches' layout: with only the caps, hamic_tg and
    hamic_tg_lk extracted (the copy of item 52) it read 10.48 mV at ff_hot, against 4.62 mV on the
    schematics (item 39). Not fixed here: open, with the kick's repair (second review, R11).

## Sign-off of the repaired channel

54. **The inputs-swapped fault is an error, not a catch, in the gain row.** With the OTA's inputs swapped
    the loop's feedback is positive and has no stable operating point; ngspice falls back to its
    transient start in the ac deck, and the operating-point guard (measure/dc.py) prints
    nothing, so the gain row has no value at tt and ss_cold and signoff counts an error (`signoff run
    signoff/hamic.toml`, faults). The guard stays: a fallen-back run must not print. The fault stays as
    it is, a listed miss in signoff/pending; a second entry with the same patch aims at the step-ratio
    row, whose transient shows the bug as a ratio of -9.59 at tt (`signoff sim signoff/hamic.toml step
    --corner tt` on a copy with the patch applied).

## The drawn pseudo-resistor

55. **The pr bench read its sink current from a device inside the cell.** On the extracted cell every
    run of bench/pr.sp stopped with "no such device or model name n.xdut.xms11.nsg13_lv_nmos" (signoff
    run signoff/hamic_pr.toml), so the row pr_r had no value. Cause: the extracted netlist renumbers its
    devices; only nets keep the schematic's names. Fix: isink_na is read from a replica of one sink
    (four 0.15 um / 10 um NMOS in series on vbpr) beside the cell in the bench, its drain held at vg1
    by a VCVS: 7.40 / 7.10 / 7.74 nA at tt / ss_cold / ff_hot (7.40 from the cell's own XMS11 before,
    at tt). Its gates add their tunnelling current to vbpr: r_gohm moves from 2.2765 to 2.2778 at tt
    (`signoff sim signoff/hamic.toml pr --corner tt`, schematic, before and after).
56. **The cell's own configuration took the bias block for a cell with no layout.** With hamic_bias
    listed in signoff/hamic_pr.toml (the pr bench takes vbpr from it), signoff left row pr_r unmeasured
    ("hamic_bias has no layout yet; not measured"). Fix: the configuration lists hamic_pr alone and reads
    hamic_bias's schematic through `[spice] include`. The same run refused signoff/pending's key
    hamic_pr:well_junction, which must now name a check of hamic_pr's configuration: the row is
    renamed pr_well_junction (Makefile, measure/well.py and the cell's comment follow).
57. **The drawn cell against the schematic.** drc: 0 errors; lvs (Magic, netgen): match, 33 devices
    and 29 nets after parallel units merge; pex: pass; area 7,057 um2 (signoff run
    signoff/hamic_pr.toml). The kit's KLayout deck: 0 mismatches (make klvs: klvs_mismatches = 0 over
    the four drawn leaves); it ignores the cell's .nodeset with a warning ("Control statement ignored:
    nodeset"), and signoff's lvs passes with it, so klvs.py needs no change.
    Row pr_r (at least 1.8 GOhm): 2.278 / 2.402 / 2.610 GOhm at tt / ss_cold / ff_hot. On the channel,
    extracted (schematic) at tt / ss_cold / ff_hot: pr r_gohm 2.278 (2.278) / 2.402 (2.400) / 2.610
    (2.640); drop_mv 62.3 (62.6) / 33.1 (33.1) / 50.5 (53.9); op x_shift_mv 71.5 (71.5) / 33.6 (33.7) /
    75.6 (76.8), out_shift_mv 1.12 (1.29) / 0.11 (0.02) / 15.8 (15.8); ac fhp_hz 4.80 (4.81) / 4.86
    (4.88) / 5.29 (5.18), gain_db 25.99 / 25.99 / 25.97 (25.99 / 25.99 / 25.99), flp_khz 38.5 (39.0) /
    28.2 (28.5) / 42.1 (42.6). No deck of the three benches fell back to ngspice's transient start,
    drawn or schematic. The largest difference is at ff_hot, where the extracted devices carry their
    drawn junction areas (pre_layout=0; the cause is not isolated further): If3 153 pA against 138,
    r 1.1 % lower, f_hp 2 % higher. The extracted cell adds 45 fF from m1 to m2 and 47 fF from m2 to m3
    (their Metal2 tracks run side by side to the spine), across halves 1 and 2; with a to m1 (13 fF) and
    m3 to b (7 fF) in series they bridge a to b by 3.8 fF, 1/2600 of Cf (extracted netlist of the run
    above). pex: 757 fF of wiring capacitance in all (hamic_pr.wiring_fF).
58. **The extracted cell lost its .nodeset.** signoff writes the extraction with devices and
    capacitors only, so the channel's decks on the drawn cell started without item 40's guesses. Over 20
    mismatch samples a corner (default draw; `signoff sim signoff/hamic.toml op --corner
    tt,ss_cold,ff_hot -j 2`, --schematic for the schematic) the op decks fell back to ngspice's
    transient start in 6 of 60 (tt 7, 15, 20; ss_cold 3, 10, 20), against 3 of 60 on the schematic
    (ss_cold 7, 9, 10). Fix: `make extracted` writes Magic's extraction (signoff extract
    signoff/hamic_pr.toml hamic_pr) with the schematic's .nodeset before its .ends
    (layout/nodeset.py, which fails if a node it names is no net of the extraction), and
    signoff/hamic.toml names that file as hamic_pr's `extracted` netlist; make sim and make test build
    it. Then 5 of 60 fell back (tt 3; ss_cold 3, 4, 7, 8). The counts do not separate on 60 decks: the
    extraction orders its devices otherwise, so a sample's mismatch draw is not the schematic's. The
    fix keeps the guesses the same on both netlists; the fallbacks stay the open risk of item 40.
    Nominal decks with it (pr op ac, --samples 0): none fell back; op x_shift_mv 71.5 / 33.8 / 75.5,
    out_shift_mv 1.08 / 0.18 / 15.3, ac fhp_hz 4.79 / 4.88 / 5.26 at tt / ss_cold / ff_hot.
59. **|x - vref| at ff_hot over mismatch reaches the op rows' 100 mV on the drawn cell.** The same
    default-draw run gave x_shift_mv 65.1 to 100.17 at ff_hot (sample 17; y 100.22), sigma 9.55 mV,
    against 63.4 to 92.9, sigma 8.44, on the schematic; with --seed 1 (--corner ff_hot) 67.4 to 94.4,
    sigma 7.96, against 68.4 to 90.4, sigma 7.46. The nominal x lies 24 mV under the limit on both.
    Cause not isolated: the draws differ sample by sample (item 58), and the extracted devices carry
    their drawn junction areas and each finger of a four-finger unit its own draw. The margin at ff_hot
    is the open risk op_x_ff_hot_margin (signoff/pending): the pseudo-resistor's drop at ff_hot with
    its spread; not changed in the layout, which draws the cell as it stands.

## The whole run

60. **One mismatch sample still has no operating point, and hamic_pr's extraction made it worse.** In the
    run of `make test` on a clean clone with the drawn hamic_pr in the channel (its extraction with its
    .nodeset added back), the nominal noise, ac, loop and electrode decks fell back to the transient
    start at tt and one more corner, and op sample 6 at tt. The channel now simulates hamic_pr's
    schematic (the drawn cell passes its own configuration); then only ss_cold sample 8 falls back, in
    the op and ac decks (`signoff run signoff/hamic.toml`). Tried on that sample: itl1 3000 and 10000,
    gminsteps, srcsteps, the pseudo-resistor's .nodeset moved after its devices (signoff's run netlist
    puts it first, where ngspice ignores the inner nodes); gmin = 1e-12 converges it but adds an
    unphysical conductance at every junction and moves x at ss_cold by about 10 mV. Open in
    signoff/pending with the rows it leaves without a value.

## Model

The Verilog-A channel model (model/hamic.va, `make model`), its parameter tables (model/params.py, `make
model-params`) and the model bench (measure/model_bench.py: `signoff sim signoff/hamic.toml model
--corner CORNER -j 2`), which simulates the transistors and the model in the same MEA-mode fixture.

61. **The halves' law put the pseudo-resistor's r 22 % above the cell's.** hamic_pr's own comment gives
    r = UT / (If_E + I) + sum of UT / (If_k - I) over its limited halves. With the pr bench's figures at
    tt (`signoff sim signoff/hamic.toml pr --corner tt`: if1_pa 64.1, if2_pa 60.0, if3_pa 59.0 at 30 pA,
    r_gohm 2.278), the law gives 2.79 GOhm. Cause: each half's gate follows its source through an NMOS
    follower whose gain is below 1 (body effect), so VSG, and with it If, rises with the source; the law
    holds VSG fixed. Fix: the model takes r, and the cell's noise current, from the cell itself, held at
    the channel's operating point in model/params.py (AC current at 1 mHz, .noise at 1 Hz and 1 kHz).
62. **The model's high-pass corner read 29 % above the transistors'.** With r taken as the impedance at
    the cell's a terminal (2.34 GOhm at tt) the model bench gave fhp_model_hz 6.77 against fhp_tr_hz
    5.25 at tt. Cause: below f_hp the channel's gain is 2 pi f Cs r, and the transistors' AC sweep of the
    same run reads r = 3.02 GOhm at 0.01 Hz: x is the loop's virtual ground, so what counts is the
    transfer from out to the current into x, and the cell's inner nodes shed part of the tens of pA the
    chain carries (the followers' gates tunnel), so the current at a is not the current at b. Fix: rx is
    that transfer (b driven, a held: 3.33 GOhm at tt on the schematics); ry stays the impedance that y
    sees. Then fhp_model_hz 4.77 against 5.25 (9.2 %), the same bench at tt.
63. **Tables from the schematics left the model 18 % off f_hp at ff_hot, and the DAC 3.3 % off.** On
    parameters from the schematics the model bench gave at ff_hot: fhp_err_pct 17.7, noise_err_pct 6.65,
    dac1_err_pct 3.25, dac15_err_pct 2.21 (`signoff sim signoff/hamic.toml model --corner ff_hot`).
    Causes: (1) the sign-off simulates the drawn OTA's extraction, whose pair tunnels more: ig_pa 27.2
    against 24.8 pA, x_shift_mv 82.9 against 76.8 (`signoff sim signoff/hamic.toml op --corner ff_hot
    --samples 0`, with and without --schematic), so the pseudo-resistor carries more current and its r
    is higher; (2) the DAC unit was the reference current over 10, but the reference copies' drains sit
    at idac (about 0.3 V under vdd) and the units' at iout, and an off unit's steering switch leaks into
    iout (1.55 pA a unit at ff_hot). Fix: model/params.py runs on the netlists that the sign-off
    simulates (the drawn leaves' `signoff extract` outputs, found by connection, as the op bench does),
    and characterises one DAC unit cell steered to iout at the bath level and to dump. Figures in 64.
64. **The model against the transistors** (`signoff sim signoff/hamic.toml model --corner CORNER -j 2`,
    tables of `make model-params`), tt / ss_cold / ff_hot:

    | figure | tt | ss_cold | ff_hot | row |
    |---|---|---|---|---|
    | noise, transistors / model, uVrms | 5.035 / 4.982 | 4.770 / 4.721 | 6.280 / 6.222 | |
    | noise_err_pct | 1.04 | 1.04 | 0.92 | model_noise, at most 15 |
    | gain_err_db | 0.0001 | 0.0009 | 0.0049 | model_gain, at most 0.3 |
    | f_hp, transistors / model, Hz | 5.250 / 5.221 | 5.561 / 5.555 | 4.189 / 4.023 | |
    | fhp_err_pct | 0.57 | 0.12 | 3.96 | model_fhp, at most 20 |
    | f_lp, transistors / model, kHz | 38.56 / 38.18 | 28.22 / 28.26 | 42.07 / 41.33 | |
    | flp_err_pct | 0.98 | 0.17 | 1.76 | model_flp, at most 20 |
    | DAC code 1, transistors / model, nA | 2.011 / 2.003 | 2.002 / 1.999 | 2.022 / 1.996 | |
    | dac1_err_pct | 0.42 | 0.13 | 1.27 | model_dac1, at most 2 |
    | DAC code 15, transistors / model, nA | 30.13 / 30.01 | 30.02 / 29.98 | 30.00 / 29.61 | |
    | dac15_err_pct | 0.42 | 0.13 | 1.29 | model_dac15, at most 2 |

    The planted fault tests/faults/model_no_flicker.patch (the OTA's flicker source dropped) reads
    noise_err_pct 29.1 at tt on a patched copy (`make -B model`, then the same command), against 15;
    signoff's own fault run of it (`signoff run --only faults` on a copy of the configuration holding
    that [[fault]] alone) failed model_noise at all three corners, 19.3 to 32.0 % (32.0 at ss_cold).
    The f_hp and noise of the transistors follow the DC level of x and y (items 48, 58): a netlist change
    that moves the pair's gate current moves them, and the tables must then be generated again.
65. **The model's low-pass corner had no law in supply or temperature.** The model bench off the corners'
    own points, at tt (`signoff sim signoff/hamic.toml model --corner tt --at vdd=1.08,1.32` and `--at
    temp=0`): with the switch conductances and gm1 held at the table's values, flp_err_pct read 14.8 at
    1.08 V, 9.7 at 1.32 V and 7.0 at 0 C (transistors 33.2 / 42.3 / 41.0 kHz). Causes: the input
    switches' NMOS take vdd as their gate drive, and S_MEA's Ron against Cs is one of the two poles;
    the pair's gm = I_D / (n U_T) rises in the cold at the current iref sets. Fix: each switch's on
    conductance goes as vdd^e, e from its cell at vdd -+ 10 % (model/params.py), and gm as T0 / T. Then
    flp_err_pct 1.86 / 1.21 / 1.25, noise_err_pct 1.54 / 0.98 / 0.29, fhp_err_pct 2.49 / 1.80 / 6.43,
    the DAC within 0.5 % (same commands); the corners' own figures (item 64) are unchanged, the laws
    being 1 there. At 70 C the transistor deck's operating point fell back to ngspice's transient
    start (`--at temp=70`), so the law is not checked there. f_hp carries no law: the pseudo-resistor's
    r is the cell's at the table's point.

## Sequencer

66. **ORFS's minimal DRC deck marks 15 density rules on the sequencer.** The first `make flow` (ORFS
    `finish drc`) left one marker each of AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k
    to M5Fil.h/k, TM1.c/d and TM2.c/d in 6_drc.lyrdb. Cause: these are the global densities of a
    0.03 mm2 block with no fill and no top metal; they hold at the chip's level after fill (signoff's
    own block drc leaves them out unless `density = true`). Fix: the judged count is the kit's deck
    (run_drc.py, main and extra rules, `--no_density`) on 6_final.gds: 0 markers (row seq_drc); the
    minimal deck's density markers are printed as density_markers (15), judged by no row (`signoff sim
    signoff/hamic.toml flow --corner tt`).
67. **ORFS's `make lvs` runs nothing on ihp-sg13g2.** The platform names no LVS deck, and the target
    writes "LVS not supported on this platform" into 6_lvs.lvsdb and exits 0. Fix: flow/lvs.py runs the
    kit's KLayout LVS deck on 6_final.gds against the flow's CDL with the standard cells' CDL appended
    (6_final_concat.cdl) and counts the cross-reference's mismatches with layout/klvs.py's count:
    lvs_mismatches = 0 (row seq_lvs, the same run).
68. **The kit's DRC deck took every core.** run_drc.py gives each part of the deck as many threads as
    the machine has cores unless `--density_thr` is given, so `--mp=2` ran two KLayout processes of 8
    threads each. Fix: `--density_thr=1`, two processes of one thread (the machine is shared).
69. **The cosim's reduction took the TEST make for a second CC make.** en_cc rises at both makes (TEST
    closes S_WE and S_CC too), and the first run's post stopped with "expected one MEA make and one CC
    make, found 1 and 2" (`signoff sim signoff/hamic.toml cosim --corner tt`). Fix: a CC make is a rise
    of en_cc with en_tst off (measure/cosim.py). Then: ratio 14.95, kick at the CC make 0.88 mV, at the
    MEA make 0.31 mV, dead time 52.0 us, no overlap of the hold with an input switch, en_rst on at every
    make, no code in a reset window (the same command).
70. **d_cosim gives 0 on every output at the operating point.** Read in ngspice's d_cosim source before
    the first run: its outputs start at 0 and change only from its first step after t = 0, so the
    channel's operating point would have been taken with S_RX, S_RY and the hold switches open, not in
    IDLE where every other bench starts and where x and y are tied (design review R9). Fix: the wrapper
    (bench/hamic_seq_cosim.v) exports en_rst and en_hld inverted and the deck inverts them back with
    XSPICE inverters; while rst_n is low the wrapper shows IDLE's outputs, since Verilator sees no reset
    edge at t = 0. The run's log has one d_cosim message at each make ("XSPICE time is behind vtime",
    by 34 to 52 ns): the analog step that first meets the bridges' edges after a quiet stretch is cut
    back to them; the edges land on the clock's cycle (the MEA make at 74.506 us: 74.5 us, the 1 ns
    d_cosim delay and half the 10 ns edge).
71. **Under the planted make-before-break bug the cosim's reduction stopped instead of failing a row.**
    With tests/faults/seq_make_before_break.patch applied in a clone and the library rebuilt (`make -s
    cosim-lib`, then `signoff sim signoff/hamic.toml cosim --corner tt`), the post exited with "expected
    three makes, found 4": the early set at IDLE to MEA is a make of its own, and a crash catches no
    fault. Fix: at least three makes and two changes are asked for, the kicks are taken at the last make
    of MEA and of CC before their windows end, and a new figure, mixed_sets_ns (time with the mode
    switches on forming no row of the mode table), has its row cosim_mixed_sets. The same patched run
    then reads mixed_sets_ns 2000 ns and overlap_ns 1000 ns (the hold with MEA's early set), and the
    unpatched run 0 and 0; the fault seq_make_before_break_cosim aims at cosim_mixed_sets.

## The operating point, and the drawn pseudo-resistor in the channel

72. **The last mismatch samples without an operating point (R9).** After item 60, ss_cold sample 8 fell
    back in the op and ac decks, and the channel could not take hamic_pr's extraction. ngspice's debug
    log of that sample's op deck (the deck of `signoff sim signoff/hamic.toml op --corner ss_cold
    --samples 20`, re-run with `set ngdebug`) showed the two causes: the plain Newton iteration ran to
    NaN, and the dynamic gmin stepping then stalled near 2.9e-12 S, where every smaller step failed and
    the step shrank to nothing; ngspice allows each gmin or source step itl2 iterations (50, floored at
    100), against itl1 = 1000 for the first iteration. Attempts, each judged on `signoff sim
    signoff/hamic.toml op --corner C --samples 20 --seed N`: (a) the pseudo-resistors' inner sources m1 to m3 as a .nodeset in hamic_afe after the two
    instances (the cell's own .nodeset acted on its ports only: item 58): sample 8 converged, but seed 0
    sample 14 at ss_cold fell back; (b) with (a), gminfactor = 3: 1 of 160 samples fell back (ss_cold,
    seed 1); (c) with (a), vntol = 1e-5: 1 of 60 fell back (ss_cold, seed 1); (d) with (a), itl2 = 1000
    and nodedamping (ngspice scales a DC Newton step larger than 10 V; the kit's PSP models limit no
    step): 180 of 180 op samples converged (seeds 0, 1 and 2 at tt, ss_cold and ff_hot, on the drawn
    cells with hamic_pr's extraction and the halves of item 75). A .nodeset on x, y and out as well made the op bench at ff_hot, seed
    2, sample 20002 converge directly to a second DC solution (x and y 0.76 V, out 0.06 V, the pair's
    tail collapsed, 2.3 nA of gate current); without it, the same deck finds the channel's normal
    operating point, so x, y and out get no starting guess. Kept: (a) and (d); the cell's .nodeset,
    layout/nodeset.py and `make extracted` went, and the channel simulates hamic_pr's extraction.

## Datasheet

73. **On the drawn leaves' extractions the channel's operating point falls back at tt.** At 3342192
    (the channel on hamic_pr's extraction since c8edf6f) `signoff sim signoff/hamic.toml ac --corner tt
    --samples 0` and the same with `noise` print no figure: "Transient op started" after dynamic gmin,
    true gmin and source stepping fail, and the guard (measure/dc.py) stops the post; the noise run takes
    4.7 minutes where it converges in 0.5. The same ac deck with `--schematic` converges (gain 25.99 dB,
    f_hp 4.80 Hz, f_lp 38.98 kHz at tt); at ac861fb the noise deck on the extractions falls back again.
    Cause: not found in this work (the pending row pr_extracted_in_channel saw the same decks fall back
    with hamic_pr's extraction before the nodeset of c8edf6f). Fix: open; the first datasheet and its
    curves come from runs on the schematics (`make datasheet-schematic`, `make datasheet-runs
    DS_FLAGS=--schematic`), and signoff/pending's datasheet row says so.
74. **The supply power has no split by block.** The datasheet asks for power by block, and the power
    deck prints only the mean vdd current. Cause: the blocks of hamic_afe share one vdd net; ngspice's
    `.probe i(X,pin)` makes no vector for an instance inside a subcircuit (checked on ngspice 45 with a
    two-level deck of resistors), and the drawn leaves' extracted devices are renumbered, so a device's
    current cannot be named in the deck either. First fix: the datasheet gave the total (row power) with
    the share of the bench's 500 nA reference. Fix: the power_split bench (measure/power_split.py) runs
    the power deck's set-up and window on a copy of hamic_afe.spice in which each block's vdd pin is
    reached through its own 0 V source; at tt on the schematics (`signoff sim signoff/hamic.toml
    power_split --corner tt --schematic` at 54a6614) it reads 14.61 uW in all, of which OTA 12.99, bias 0.90,
    pseudo-resistors 0.053, DAC 0.060, switches 0.0001 and the bench's reference 0.60 uW. The OTA's
    current (10.83 / 10.81 / 10.77 uA at tt / ss_cold / ff_hot on the drawn leaves, `signoff sim
    signoff/hamic.toml power_split --corner tt,ss_cold,ff_hot` at 972429e, and the same in the whole
    run at c5ff4cd) is the project's row power_ota_current,
    at most the plan's 11 uA: signoff runs no bench that no row uses.
75. **x at ff_hot over mismatch passed the op rows' 100 mV on the drawn pseudo-resistor.** With hamic_pr's
    extraction in the channel (item 72), |x - vref| at ff_hot reached 103.9 mV on seed 0 and 102.1 on
    seed 1 (`signoff sim signoff/hamic.toml op --corner ff_hot --samples 20 --seed N`; 97.4 on its
    schematic in item 59): the input pair's gate current meets halves 1 and 2 at 41 pA of If there.
    Fix: halves 1 and 2 (and the opposite half, the same device) from 0.3 to 0.4 um. The pr bench on the
    drawn cell (`signoff run signoff/hamic_pr.toml`, SIGNOFF PASS): If of half 1 202 / 83 / 49 pA and r
    2.26 / 1.82 / 2.13 GOhm at ss_cold / tt / ff_hot (pr_r at least 1.8, so tt keeps 1 % of margin);
    op_x at ff_hot 93.8 / 92.9 / 94.5 mV on seeds 0 / 1 / 2, the nominal noise 5.07 / 4.79 / 6.29 uVrms
    (`signoff sim signoff/hamic.toml noise --corner C`): the noise deck that fell back in item 73
    converges at the three corners, as does the loop deck. A 0.45 um width left r at tt at 1.70 GOhm,
    under pr_r (`signoff sim signoff/hamic_pr.toml pr --corner tt --schematic`). The wells (layout/pr.py) did not change.

## The kick at the CC make

76. **The kick at the CC make at ff_hot, closed by a hold of inn on we as well as on ref.** Item 43
    traced modes_kick_cc's 9.73 mV at ff_hot (at most 5) to ref's DC in IDLE: the hold switches held inn
    at ref, and the reference electrode's 1 GOhm turned the gate currents of the switches on ref (the two
    hold switches, S_MEA's tie device, the off S_REF) into some 10 mV above the bath, while we sat at the
    bath through the cell's 1 MOhm seal; the CC make joined the two. Attempts before this one: items 26,
    39, 43 and 53. Attempt 5: the hold of inn moved from ref to we (972429e with `Xshn inn we`, not
    committed): kick 0.22 / 0.06 / 0.25 mV at tt / ss_cold / ff_hot (`signoff sim signoff/hamic.toml
    modes --corner C`, on the drawn leaves), and in the cosim bench at tt 0.053 mV at the CC make and
    0.033 mV at the MEA make (`signoff sim signoff/hamic.toml cosim --corner tt`); but with no cell on we, we reaches the bath only
    through its electrode's leakage, and the hold's gate current would lift we and inn as it lifted ref,
    which no bench covers (every bench puts the cell on we). Fix kept: a third hold switch S_HW
    (hamic_tg_lk, inn to we, on en_hld) beside S_HN (inn to ref) and S_HP (inp to ref). With a cell, the
    seal takes we, inn and ref to the bath through 1 MOhm; with none, the holds keep inn at ref as before.
    Kick 0.13 / 0.04 / 0.14 mV at tt / ss_cold / ff_hot, membrane 0.26 / 0.25 / 0.26 mV; the other
    modes rows at ff_hot: gain MEA / CC / TEST 25.99 / 26.14 / 25.88 dB, icc1 2.071 nA, cc_step2
    32.24 mV, rec_cc15 23.7 ms, recovery 0 ms; cosim at tt: kick 0.042 mV at the CC make, 0.016 mV at
    the MEA make, ratio 14.91 (the whole run `signoff run signoff/hamic.toml` at c5ff4cd, SIGNOFF PASS;
    the same commands as attempt 5 gave the same figures before the commit). The kicks are tenths of a millivolt against rows of 5 mV, so
    the modes and cosim benches carry them as printed (as_printed in signoff/hamic.toml). No cell is new
    and none is redrawn: S_HW is one more instance of the drawn hamic_tg_lk in hamic_afe.
77. **What item 53 compared, and where ref's current in IDLE comes from.** Item 53 read the kick's 9.73
    mV on the extractions against 4.62 mV "on the schematics"; the two came from different benches. At
    b2b5054 the row reads 11.11 mV at ff_hot on the schematics and 9.73 on the extractions (`signoff sim
    signoff/hamic.toml modes --corner ff_hot`, with and without `--schematic`). The 4.62 mV of item 39
    came from commit 1340fd5, whose modes bench held inn for one cycle of a 3-cycle dead time, short
    against the hold's Ron x Cs (item 26); the same command at 1340fd5 with the 52-cycle dead time reads
    11.21 mV. hamic_caps' parasitics on inn are capacitances (1.36 pF to the substrate, 0.23 pF to inp)
    and carry no DC. The 11.5 pA into ref in IDLE at ff_hot (the modes deck's operating point at t = 0 at
    b2b5054, on the schematics, the devices' PSP outputs): the two hold NMOS (hamic_tg_lk) 2.82 pA each;
    S_MEA's tie NMOS 2.82 pA; the n-well junctions of the PMOS on inn, inp and ref 1.54 pA; the overlaps
    of S_REF's and S_WE's off PMOS 1.31 pA; S_TR's and S_TREF's inner NMOS 0.35 pA each; less 0.11 pA
    drawn by the hold PMOS gates. A variant with the hold switches and S_MEA's tie in thick oxide
    (sg13_hv_nmos, whose model has no gate tunnelling; a new cell hamic_th, drawn) read the kick at 2.11 /
    0.052 / 0.165 mV at ff_hot / tt / ss_cold on its extractions (`signoff sim signoff/hamic.toml modes
    --corner C` on that variant); it was not taken, as the specification names sg13_lv MOS for the
    channel. What S_HW (item 76) leaves open, signoff/pending's risk ref_dc_after_recording: in MEA and
    CC the on S_REF tunnels some 17 pA into ref at ff_hot (rows el_i_ref, el_i_ref_cc: 17.2 and 19.7 pA),
    and over a recording of minutes (the reference electrode's 100 nF x 1 GOhm is 100 s) ref settles
    that many millivolts above the bath, which the modes bench (10 ms of MEA) does not reach.

## The whole range (five corners, design review R18 to R25)

78. **The step on we at a break after a long recording (R23): the hold bench, and the input switches
    at the kit's minimum width.** bench/hold.sp starts from the channel's operating point in MEA mode
    with the electrodes attached (the state a recording longer than the double layers' time constants
    leaves: ref above the bath by its leakage times the reference electrode's 1 GOhm), then runs the
    break, the holds and the CC make as the sequencer does; row hold_we_step (at most 5 mV) judges we
    from the break to 100 us after the make. On the 0.3 um input switches (the netlists of dfdbaf8):
    ref 16.0 mV above the bath, we_step 24.5 mV, membrane 6.6 mV at ff_hot (`signoff sim
    signoff/hamic.toml hold --corner ff_hot`). Two causes, read from the waveforms: (a) ref's offset,
    mostly the on S_REF's gate current (its NMOS at VGS 1.12 V tunnels 15.5 pA at 0.3 um) and the off
    hold switches' PMOS overlaps; (b) at the break S_RX and S_RY close, x and y move by the
    pseudo-resistors' drop (50 mV at tt, 95 mV at ff_cold), Cs carries the jump onto the floating inn
    and inp, and when the holds close inn's charge flows to ref through S_HN while S_HW ties we to inn:
    we follows inn down for a few microseconds. Attempt 1, kept: S_MEA's, S_REF's and S_WE's NMOS at
    0.15 um, the kit's minimum (a fifth of 0.3 um's gate current for 15 to 20 % more Ron: `python3
    gmid/switch_sweep.py` lists both widths): at 1b1fd7f ref 5.30 mV and we_step 5.03 mV at ff_hot,
    5.57 at tt, 11.18 at ff_cold, 1.47 at ss_hot (`signoff sim signoff/hamic.toml hold --corner C`);
    the electrode currents at ff_hot fell to 7.24 / 5.01 / 31.3 / 7.61 pA (mea, ref, we, ref in CC;
    `signoff sim signoff/hamic.toml electrode --corner ff_hot`), noise at ff_hot 6.31 uVrms, f_lp at
    ss_cold 26.3 kHz. Attempt 2, not kept: S_RX and S_RY closing two cycles after the break, inside the
    hold: we moved further at tt and ff_cold, as the jump's charge still reaches we through S_HW. What
    is left (signoff/pending, hold_we_step): S_HW must close only once inn has settled on ref through
    S_HN, which needs a hold enable of its own from the sequencer (S_HW in the second half of each dead
    time); and ref's own offset at ff_hot wants hold switches of one NMOS each (at the bath a PMOS does
    not conduct, and off, its overlap tunnels into ref). Both change hamic_afe's ports, the sequencer,
    its cosim and the model.
79. **An operating point not found inside the range (R21).** At dfdbaf8 the op bench fell back to the
    transient start at ff, 70 C, 1.08 V and found its point at 1.2 and 1.32 V (`signoff sim
    signoff/hamic.toml op --corner ff_hot --at vdd=1.08,1.2,1.32 --samples 0`). A copy of that run's
    deck with every node given a starting guess from the fallback's end still fell back, with gmin at
    1e-15 or 1e-12 as well; with the two pseudo-resistors replaced by resistors it converged: the chain's
    nodes, not the rest of the channel, hold Newton off.
80. **Sign-off time (R24).** The step bench's transient went from 13 ms (0 / 15 and 0 / 1 at 500 Hz,
    three periods each) to 5.1 ms (1 kHz, two periods each: half periods of a hundred settling time
    constants, the droop cancelling between rising and falling edges): ratio 15.035 against 15.022 at
    tt, 89 s against 75 s a run (`signoff sim signoff/hamic.toml step --corner tt --samples 0` with each
    deck, on 1b1fd7f's netlists). A 2.85 ms variant (0.25 ms halves) moved the ratio further and was not
    kept. Most of a run is its operating point: about 25 s of the step bench's 75 (ngspice's `rusage`
    on a copy of the run's deck: 6,707 Newton iterations in the dynamic gmin stepping over some 970 PSP
    instances, the extracted OTA's fingers each one), so shorter transients save little more. `make
    drawn` now runs the nine leaves' configurations side by side (69 s on 8 cores).
81. **The output cascode's room at slow and hot (R19).** At dfdbaf8 `signoff sim signoff/hamic.toml op
    --corner ss_hot --samples 0` printed margin_casc_out_mv 5.6 (1.4 at 1.32 V). Cause: the vbnc
    replica's triode part, two 0.23 um devices, dropped about 0.7 mV/K more with temperature and 20 mV
    more at ss than at ff, while the folding nodes' best level is nearly fixed (about 0.29 V: the output
    floor is the fixed vref). Fix (00be771): the triode part rebuilt of ten 1.375 um / 9.45 um segments
    of the sinks' own finger, which follow the sinks' VDSsat within 7 mV from ss to ff; branch 3's
    cascode at the OTA cascode's density (1.733 um / 10 um), so the tail copies the sinks' current at
    their own VDS. On the merged channel (5882cb8, `signoff sim signoff/hamic.toml op --corner C
    --samples 0` with the range rows, run folders build/signoff/i1): output cascode 44 to 144 mV, sinks
    32 to 47 mV over the 28 of 30 range points that converged. Not kept: a wider cascode replica (moved the
    level, not its slope); branch 3's cascode at half density (cured the fallback at ss, 1.32 V, 70 C
    and made four fast range points fall back); a 7 Ohm rsil in place of the vbn filter resistor XRB.
    Left open: at ss, 1.32 V, 70 C the op and ac decks fall back (R21), and XRB (vbn's only DC path)
    let one mismatch deck at tt converge to a false point with vbn far below vss; the op rows show
    such a sample as a failed value (out 457 mV from vref), not as a pass.
82. **CMRR and PSRR (R22).** bench/cmrr.sp drives mea and ref from one source with equal pads (a
    differential and a common-mode run on one operating point), bench/psrr.sp puts the AC on vdd;
    measure/cmrr.py prints the ratios and the terms of the common-mode error. At b297be1 (`signoff sim
    signoff/hamic.toml cmrr psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`): CMRR at 1 kHz
    61.5 / 59.1 / 59.7 / 64.2 / 62.5 dB. Cause: not the tail's n-wells (the extraction has none on t) but
    Cf: under a common mode x and y follow the input, the y side's Cf goes to vref and the x side's to
    out, so the OTA must sink jw Cf x, which needs x - y = jw Cf x / gm (5.3e-4 at 1 kHz at tt). Fix:
    Cc, two 5 pF cap_cmim units (as Cf, tracking its MIM corner) from t into the mirror branch, which
    draws the same current there; on d1 it cost PSRR at 1 kHz (63.1 dB at ss_cold, d1 follows vdd), on
    the folding node f1 (6a0d52b) PSRR came back to 74.4 dB. After: CMRR at 1 kHz 71.2 / 65.7 / 67.0 /
    75.8 / 74.5 dB, PSRR 71.9 dB or more at both frequencies. What is left: at 1 kHz the input switches
    (S_MEA, a T-switch, has twice S_REF's Ron: cmrr_sw1k_pct 0.570 of the 0.582 % term at tt); 20
    samples at ss_cold read 62.2 to 71.9 dB (`signoff sim signoff/hamic.toml cmrr --corner ss_cold
    --samples 20`). At 50 Hz the two pseudo-resistors' mismatch d: d f_hp reached 1.61 Hz at ss_cold and
    2.46 Hz at ff_cold (56.4 and 52.7 dB). Equal switches (S_REF as a T-switch) double the gate current
    into ref, which the hold row (item 78) cannot afford; a capacitance on inp that equals the two
    sides' Ron x C products, or a switch pair of equal structure with less gate current, is the next
    step. The electrodes' own conversion (1 nF against 100 nF) reads about 40 dB (cmrr_el_50hz_db), not
    the plan's 16 dB: under a common mode each pin sees only some 12 pF.
83. **A pseudo-resistor retuned for slow-hot and fast-cold (R18, R20), not kept.** Branch h_pr (64576f3):
    half 3's follower of 7.5 um / 0.15 um units holds its If flat over temperature at ss (35.5 pA at 0 C
    and 70 C, against 28 and 50 pA), halves 1 and 2 at 0.6 um. On the bias of dfdbaf8: f_hp at ss_hot
    7.21 Hz nominal and 5.90 to 8.06 Hz over 20 samples, x at ff_cold 80.2 mV; but the op and ac decks
    at ff_hot fell back on the drawn cell, and pr_r at ff_hot read 1.75 GOhm. The pr bench there takes
    its test current from the OTA's own gate current at the cell's node (02f6de3) instead of a table by
    temperature. Merged with the bias of item 81 (`signoff sim signoff/hamic.toml noise ac loop op
    --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, run folders build/signoff/i2 on a merge not
    kept), eleven of the 60 op and ac range decks fell back and one converged to a false point (gain
    -74.8 dB at tt, 35 C, 1.08 V); without it (build/signoff/i1, the same command on 5882cb8) only ss,
    70 C, 1.32 V fell back. The retune stays recorded in main's history (1b38952), not in its files.
    The channel's operating point is the open cause behind R18, R20 and R21 alike: each of the three
    changes moved which range points converge.
84. **The whole run at five corners.** `signoff run signoff/hamic.toml` at 43c0ace (the bias of item 81,
    the OTA's Cc of item 82, the input switches of item 78, the pseudo-resistor of 1b1fd7f) had run 72
    minutes on 8 cores and not ended when it was read; its verdict was not seen, and what follows is
    read from the run folders it had finished. Met at every corner: noise, gain, f_lp, phase margin, step ratio,
    power, model_noise, the DAC rows, the electrode rows, the power split. Not met, each in
    signoff/pending with its figure: f_hp at ss_hot (R18), the op rows over mismatch at ff_cold (R20:
    x to 125 mV, and two samples without an operating point), every range row at ss, 1.32 V, 70 C (R21:
    the op and ac decks fall back), f_hp_range at ss from 35 C (R18), hold_we_step at ss_cold, ff_cold
    and ff_hot (R23), and the rows the run's report lists beside them. Next, in this order: the
    channel's operating point at every range point and sample (the pseudo-resistor's chain and the vbn
    filter's false point, items 81 and 83), which each of R18, R20 and R21 ran into; then the
    pseudo-resistor at slow-hot and fast-cold; the hold enable of S_HW (item 78); the input switches'
    Ron balance (item 82).
85. **A false operating point through the vbn filter resistor (R21).** With the bias of item 81 the
    modes deck at tt stopped 2.3 us into its transient ("timestep too small"): its operating point had
    iref at -2.1 V and vbn at -3.5e11 V, the bias off, and the log held 134,505 of the r3_cmc model's
    warnings that XRB (100 kOhm rhigh from the iref diode to the sinks' gate line, vbn's only DC path)
    was past its vmax (`signoff sim signoff/hamic.toml modes --corner tt --samples 0` at e89db64). The
    op deck at ss, 1.32 V, 70 C fell back to the transient start; a copy of it with XRB replaced by
    1 Ohm converged (37 s of gmin stepping; 0.2 s from a starting guess of 150 nodes from the 35 C
    point), the same copy with XRB kept did not, from the same guess or with gmin at 1e-15, reltol
    1e-3 or the default iteration limits. Cause: once the resistor saturates, vbn is free, and a state
    with the bias off satisfies the equations. Fix: XRB taken out; the OTA's sinks, the idac mirror and
    branches 3 and 4 have their gates on the iref diode's own node (hamic_bias has no vbn port now).
    The filter's corner with the gate line's capacitance was in the MHz, far above the band, and the
    sinks' common noise leaves the OTA's output through its mirror, so it filtered nothing that the
    channel's noise rows see. After (at the commit that made the change): modes at tt met every row
    (5.7 minutes, against 12 minutes to the stop before); op at ss, 1.32 V over 0, 35, 70 C converged
    (x 18.4 to 25.9 mV from vref, output cascode 40.9 mV over VDSsat at 70 C).
86. **The pseudo-resistor retune of item 83, kept on the bias without XRB (R18, R20).** With item 85's
    bias, branch h_pr's cell (64576f3, with its pr bench of 02f6de3) on the drawn and extracted cell:
    f_hp at ss_hot 7.58 Hz and 7.11 to 7.88 Hz over the six range points (`signoff sim
    signoff/hamic.toml ac --corner ss_hot --samples 0`; 12.49 Hz at 1.32 V, 70 C with the old cell);
    the op deck at ff_hot converged at five of its six range points (x 69.1 mV from vref at 1.32 V,
    70 C), and fell back at 35 C, 1.32 V. pr_r (`signoff run signoff/hamic_pr.toml --only spec`) 1.98 /
    2.12 / 2.83 / 2.15 / 1.71 GOhm at ss_cold / ss_hot / tt / ff_cold / ff_hot: at ff_hot under its 1.8
    (half 3's If, 44 pA there against 27 pA carried, sets it; signoff/pending).
    The fallback at ff, 35 C, 1.32 V, read on a copy of its deck: Newton did not converge within 200
    iterations even from a starting guess of every node at the transient start's end, with pivtol
    1e-20 or pivrel 0.1 as well, nor from the 70 C point's guess with a gminfactor of 3 or 1.5, source stepping
    alone, reltol 1e-3, gmin 1e-15 or abstol 1e-15; from the same guess it converged at 34, 35.5, 36 and
    40 C and not at 30, 34.9, 35 and 35.1 C, the converged points' out in two groups 4 mV apart (0.5037
    and 0.5078 V) at nearly the same x. So the open cause is a loop whose out is set to millivolts by
    femtoamperes in the chain, not a basin that a better starting guess reaches; KLU takes no .nodeset
    and did no better without one.
87. **The whole run at f9617e6.** `signoff run signoff/hamic.toml` on a clean clone at f9617e6 (items 85
    and 86): SIGNOFF FAIL after 82 minutes on 8 cores (spec 71, faults 11). Met, beside the rows met
    before: f_hp and f_hp_mismatch at every corner (R18), op_x, op_y and op_tail_margin over every
    sample, every modes row at every corner. Failed and not listed: model_fhp (74.7 % at tt: the
    model's tables, model/params_CORNER.txt, were those of the old pseudo-resistor); remade with `make
    model-params` (model/params.py now reads the OTA's vbn on the iref node), `signoff sim
    signoff/hamic.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` meets every model row
    (model_fhp 0.21 to 2.22 %). The fault check missed one planted bug: with the OTA's inputs swapped
    the gain row reads 26.1 dB at ss_hot and has no value at ss_cold and ff_hot (the ac deck falls back
    on the latched channel), so signoff counts the row as an error, not a new failure; it stays a
    listed miss in signoff/pending beside its caught step-ratio entry. The rest of what failed is in
    signoff/pending with its figures.
    `.ci/run` on a clean clone at f195224 (the remade tables, the pending list of this item): SIGNOFF OPEN
    in 88 minutes (spec 76, faults 11), exit 0; the figures of every row equal those at f9617e6 but the
    model rows, which are met.
