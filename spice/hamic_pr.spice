* hamic_pr: series PMOS pseudo-resistor (across Cf, x to out, and its twin from y to vref).
* Ports: a (x or y: the end the input pair's gate current flows into), b (out or vref), vbpr (gate line
*        of the follower sinks, from hamic_bias), vdd (follower drains), vss.
* What it must do (docs/design-log.md, items 2, 3, 13 to 20, 24 and 40; design review R18, R20): carry
* the input pair's net gate current from a to b with a drop under 100 mV, keep a small-signal resistance
* of at least 1.8 GOhm there (f_hp <= 10 Hz with Cf at cap bcs), in every mismatch sample, with an
* operating point that ngspice finds without its transient fallback. The gate current at x = vref and its
* fall as x rises, from the channel with the cells replaced by fixed drops (op deck of `signoff sim
* signoff/hamic.toml op`): ss, 70 C 16.2 pA, -0.04 pA/mV; tt, 35 C 34.5 pA, -0.11 pA/mV; ff 61 pA at
* 0 C and 55 pA at 70 C, -0.25 and -0.35 pA/mV: at ff and 0 C the current stays high as x rises.
* Structure (the series PMOS element of "A 16-Channel CMOS Reconfigurable Recording Unit ...", section
* 2.3.3, with each gate held by a follower): a chain of source-referenced halves. Half k is one PMOS
* (source and n-well on mk, drain on the next node) whose gate vgk an NMOS source follower (gate on mk,
* 7.5 nA sink) holds one VGS below mk: its VSG, and so its current limit Ifk, is set by bias, not by the
* node potentials. A half carrying I drops -UT ln(1 - I/Ifk) and adds r = UT/(Ifk - I). The first device,
* a to m1 on vg1, is the opposite half: it conducts from its source a (no limit), drops UT ln(1 + I/If)
* and adds UT/(If + I). Three limited halves in series, each far from its limit.
* Why a chain of halves and not balanced stages (a - m - c - m' - b, the previous cell): a node between
* two drains (c) sits between two current-limited devices, and ngspice's operating point fell back to its
* transient start in most mismatch decks with two such stages; the chain has no such node, and no PMOS
* stacks (whose inner nodes are of the same kind). It falls back far less often, not never (design log,
* item 40; signoff/pending). The gate current flows into x and y at every corner and in
* every sample (op bench, ig_pa), so the limited halves face it.
* Corner shape (pr bench on the drawn cell, `signoff sim signoff/hamic_pr.toml pr --corner C`; its test
* current is the OTA's own gate current at a: itest_pa 16.9 / 16.1 / 30.7 / 42.8 / 27.1 at ss_cold /
* ss_hot / tt / ff_cold / ff_hot; `signoff run signoff/hamic_pr.toml --only spec`). Each half pairs a PMOS width with a follower whose VGS moves with
* process and temperature in its own way:
*   half 1 (0.6 um, 1 um / 0.5 um follower units): If 57 / 81 / 73 / 85 / 100 pA, up with temperature;
*   half 2 (0.6 um, 0.6 um / 0.3 um four-finger units, deep weak inversion): 308 / 283 / 123 / 54 / 63,
*     falls from ss to ff: it sets the drop and r at ff;
*   half 3 (4 x 0.15 um, 7.5 um / 0.15 um units): 36 / 36 / 39 / 85 / 44, flat from 0 to 70 C at ss: it
*     sets r at slow and hot, with half 1. The old half 3 (0.5 um / 1 um units) had If 28 pA at ss_cold
*     but 50 at ss_hot, so r fell to 1.37 GOhm at ss_hot (f_hp 12.2 Hz: design review R18); and the old
*     halves 1 and 2 (0.4 um) had If 39 pA at ff_cold against 36 pA of gate current (x 101.6 mV: R20).
* r_gohm 1.98 / 2.12 / 2.83 / 2.15 / 1.71 and drop_mv 30 / 31 / 70 / 79 / 61 at the same corners. The
* halves' sum of UT/(If - I) is not the cell's r: the followers' gain is below 1 (design log, item 61),
* so r is the bench's figure.
* With the bias's vbn filter resistor taken out (design log, item 85) the channel's operating point at
* ff_hot converges on this cell drawn and extracted (x 69.1 mV from vref; `signoff sim signoff/hamic.toml
* op --corner ff_hot --samples 0`), and f_hp at ss_hot is 7.6 Hz (ac, ss_hot, 7.1 to 7.9 Hz over its
* range points). Open: pr_r at ff_hot reads 1.71 GOhm (at least 1.8; half 3's If, 44 pA there, sets it),
* and the op deck at ff, 35 C, 1.32 V falls back to the transient start (signoff/pending).
* Every device is at most 10 um long (the kit's sg13_lv models are fitted to 10 um: review R15); the
* limits come from the followers and widths, not from long stacks. Parallel fingers are separate
* instances (the kit's m copies share one mismatch draw, so they would not average in simulation).
* The channel (spice/hamic_afe.spice) gives m1 to m3 a starting guess (.nodeset) for its operating
* point: ngspice takes a .nodeset only on nodes defined before it, so it stands in the level above,
* after the instances, and names the nets m1 to m3 that the schematic and the drawn cell share.
* The n-wells sit on m1 (PMOS E and 1), m2 and m3; their junctions to the substrate are not in this
* netlist (signoff/pending, pr_well_junction): `make well` adds them at ff_hot.
.subckt hamic_pr a b vbpr vdd vss
* opposite half, a to m1: 0.6 um / 10 um on vg1, the same device as half 1 (its If is half 1's)
XMPE1 a vg1 m1 m1 sg13_lv_pmos w=0.6u l=10u
* half 1, m1 to m2: 0.6 um / 10 um; with its follower (W/L 2 a stage) If rises from ss to ff, little
* with temperature at ss (tt and ss near 60 to 80 pA): it shares r at ss and tt with half 3
XMP11 m2 vg1 m1 m1 sg13_lv_pmos w=0.6u l=10u
* follower 1: 4 in series x 4 in parallel of 1 um / 0.5 um (weak to moderate inversion at 7.5 nA),
* 8 um2 of gate for matching
XMF11a vdd m1 mf1_1 vss sg13_lv_nmos w=1u l=0.5u
XMF11b vdd m1 mf1_1 vss sg13_lv_nmos w=1u l=0.5u
XMF11c vdd m1 mf1_1 vss sg13_lv_nmos w=1u l=0.5u
XMF11d vdd m1 mf1_1 vss sg13_lv_nmos w=1u l=0.5u
XMF12a mf1_1 m1 mf1_2 vss sg13_lv_nmos w=1u l=0.5u
XMF12b mf1_1 m1 mf1_2 vss sg13_lv_nmos w=1u l=0.5u
XMF12c mf1_1 m1 mf1_2 vss sg13_lv_nmos w=1u l=0.5u
XMF12d mf1_1 m1 mf1_2 vss sg13_lv_nmos w=1u l=0.5u
XMF13a mf1_2 m1 mf1_3 vss sg13_lv_nmos w=1u l=0.5u
XMF13b mf1_2 m1 mf1_3 vss sg13_lv_nmos w=1u l=0.5u
XMF13c mf1_2 m1 mf1_3 vss sg13_lv_nmos w=1u l=0.5u
XMF13d mf1_2 m1 mf1_3 vss sg13_lv_nmos w=1u l=0.5u
XMF14a mf1_3 m1 vg1 vss sg13_lv_nmos w=1u l=0.5u
XMF14b mf1_3 m1 vg1 vss sg13_lv_nmos w=1u l=0.5u
XMF14c mf1_3 m1 vg1 vss sg13_lv_nmos w=1u l=0.5u
XMF14d mf1_3 m1 vg1 vss sg13_lv_nmos w=1u l=0.5u
* sink 1, 7.5 nA: four 0.15 um / 10 um in series on vbpr, the unit of the vbpr diode in hamic_bias
XMS11 vg1 vbpr ms1_1 vss sg13_lv_nmos w=0.15u l=10u
XMS12 ms1_1 vbpr ms1_2 vss sg13_lv_nmos w=0.15u l=10u
XMS13 ms1_2 vbpr ms1_3 vss sg13_lv_nmos w=0.15u l=10u
XMS14 ms1_3 vbpr vss vss sg13_lv_nmos w=0.15u l=10u
* half 2, m2 to m3: 0.6 um / 10 um with the deep weak-inversion follower of narrow short fingers (W/L 8
* a stage): If falls from ss to ff (ss some 350, tt 120, ff 52 to 71 pA), so this half sets r and
* the drop at ff; 0.6 um (0.4 before) keeps x within its room at ff and 0 C
XMP21 m3 vg2 m2 m2 sg13_lv_pmos w=0.6u l=10u
* follower 2: 4 in series x 4 in parallel of the 0.6 um / 0.3 um four-finger unit, 11.5 um2 of gate
XMF21a vdd m2 mf2_1 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF21b vdd m2 mf2_1 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF21c vdd m2 mf2_1 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF21d vdd m2 mf2_1 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF22a mf2_1 m2 mf2_2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF22b mf2_1 m2 mf2_2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF22c mf2_1 m2 mf2_2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF22d mf2_1 m2 mf2_2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF23a mf2_2 m2 mf2_3 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF23b mf2_2 m2 mf2_3 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF23c mf2_2 m2 mf2_3 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF23d mf2_2 m2 mf2_3 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF24a mf2_3 m2 vg2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF24b mf2_3 m2 vg2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF24c mf2_3 m2 vg2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF24d mf2_3 m2 vg2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
* sink 2: as sink 1
XMS21 vg2 vbpr ms2_1 vss sg13_lv_nmos w=0.15u l=10u
XMS22 ms2_1 vbpr ms2_2 vss sg13_lv_nmos w=0.15u l=10u
XMS23 ms2_2 vbpr ms2_3 vss sg13_lv_nmos w=0.15u l=10u
XMS24 ms2_3 vbpr vss vss sg13_lv_nmos w=0.15u l=10u
* half 3, m3 to b: four 0.15 um / 10 um fingers (the narrow PMOS: If low at ss, high at ff)
XMP31a b vg3 m3 m3 sg13_lv_pmos w=0.15u l=10u
XMP31b b vg3 m3 m3 sg13_lv_pmos w=0.15u l=10u
XMP31c b vg3 m3 m3 sg13_lv_pmos w=0.15u l=10u
XMP31d b vg3 m3 m3 sg13_lv_pmos w=0.15u l=10u
* follower 3: 4 in series x 4 in parallel of 7.5 um / 0.15 um (deep weak inversion; the short channel
* makes its VGS fall with temperature as fast as the narrow PMOS's threshold, so this half's If is
* about flat from 0 to 70 C at ss: it sets r at slow and hot, where the old follower of 0.5 um / 1 um
* let If rise by 80 %), 18 um2 of gate
XMF31a vdd m3 mf3_1 vss sg13_lv_nmos w=7.5u l=0.15u
XMF31b vdd m3 mf3_1 vss sg13_lv_nmos w=7.5u l=0.15u
XMF31c vdd m3 mf3_1 vss sg13_lv_nmos w=7.5u l=0.15u
XMF31d vdd m3 mf3_1 vss sg13_lv_nmos w=7.5u l=0.15u
XMF32a mf3_1 m3 mf3_2 vss sg13_lv_nmos w=7.5u l=0.15u
XMF32b mf3_1 m3 mf3_2 vss sg13_lv_nmos w=7.5u l=0.15u
XMF32c mf3_1 m3 mf3_2 vss sg13_lv_nmos w=7.5u l=0.15u
XMF32d mf3_1 m3 mf3_2 vss sg13_lv_nmos w=7.5u l=0.15u
XMF33a mf3_2 m3 mf3_3 vss sg13_lv_nmos w=7.5u l=0.15u
XMF33b mf3_2 m3 mf3_3 vss sg13_lv_nmos w=7.5u l=0.15u
XMF33c mf3_2 m3 mf3_3 vss sg13_lv_nmos w=7.5u l=0.15u
XMF33d mf3_2 m3 mf3_3 vss sg13_lv_nmos w=7.5u l=0.15u
XMF34a mf3_3 m3 vg3 vss sg13_lv_nmos w=7.5u l=0.15u
XMF34b mf3_3 m3 vg3 vss sg13_lv_nmos w=7.5u l=0.15u
XMF34c mf3_3 m3 vg3 vss sg13_lv_nmos w=7.5u l=0.15u
XMF34d mf3_3 m3 vg3 vss sg13_lv_nmos w=7.5u l=0.15u
* sink 3: as sink 1
XMS31 vg3 vbpr ms3_1 vss sg13_lv_nmos w=0.15u l=10u
XMS32 ms3_1 vbpr ms3_2 vss sg13_lv_nmos w=0.15u l=10u
XMS33 ms3_2 vbpr ms3_3 vss sg13_lv_nmos w=0.15u l=10u
XMS34 ms3_3 vbpr vss vss sg13_lv_nmos w=0.15u l=10u
.ends hamic_pr
