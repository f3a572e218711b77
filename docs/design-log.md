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

## The drawn pseudo-resistor

The cell spice/hamic_pr.spice drawn as it stands (layout/pr.py, called from layout/hamic_layout.py; `make
gds`), 118.9 x 59.4 um. Rows from the top: the PMOS in three separate n-wells (m1: the opposite half and
half 1; m2; m3: half 3's four fingers), an ntap1 on the well's net beside every PMOS (LU.a); four rows
of the followers' series stages, each half's four parallel units under its own well; two rows of the
sinks; a ptap1 at each NMOS group. Each source, drain and tie reaches a Metal2 track of its net in the
channel below its row on a Metal1 strap, each gate (a contact over every finger, a Metal1 bar) a track
in the channel above; tracks of one net meet on a Metal3 column in a spine at the right, which carries
the ports a, b, vbpr, vdd, vss. Figures: `signoff run signoff/hamic_pr.toml` (drc, lvs, pex, row pr_r),
`make klvs`, and `signoff sim signoff/hamic.toml pr op ac --corner tt,ss_cold,ff_hot --samples 0 -j 2`
on the extracted cell (`--schematic` for the schematic's figures).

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
