* hamic_pr: series PMOS pseudo-resistor (across Cf, x to out, and its twin from y to vref).
* Ports: a (x or y: the end the input pair's gate current flows into), b (out or vref), vbpr (gate line
*        of the follower sinks, from hamic_bias), vdd (follower drains), vss.
* What it must do (docs/design-log.md, items 2, 3, 13 to 20, 24 and 40): carry the input pair's net gate
* current (+19 / +39 / +48 pA into x and y at ss_cold / tt / ff_hot with x at vref, falling as x rises:
* 0.03 / 0.13 / 0.6 pA/mV) from a to b with a drop under 100 mV, keep a small-signal resistance of at
* least 1.6 GOhm there (f_hp <= 10 Hz with Cf = 10 pF; 1.8 GOhm at cap bcs), in every mismatch sample,
* with an operating point that ngspice finds without its transient fallback.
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
* Corner shape (pr bench, if1_pa to if3_pa, at ss_cold / tt / ff_hot, `signoff run signoff/hamic_pr.toml`
* on the drawn cell): halves 1 and 2 (0.4 um PMOS, followers of W/L 8 in deep weak inversion) have If
* 202 / 83 / 49 pA and set r at tt and ff_hot; half 3 (0.15 um fingers, followers of W/L 0.125, whose
* VGS rises in the cold faster than the PMOS threshold) has 28 / 59 / 153 pA and sets r at ss_cold,
* where the gate current is lowest. r_gohm 2.26 / 1.82 / 2.13 at 18 / 30 / 18 pA, each half's I/If at
* most 0.63 (load1 to load3). The halves' sum of UT/(If - I) reads about a fifth above the cell's r: the
* followers' gain is below 1 (design log, item 61), so r is the bench's figure, not the sum's.
* Width of halves 1 and 2: 0.3 um left |x - vref| at ff_hot over mismatch at 104 mV on the drawn cell
* (op row, at most 100); 0.4 um raises their If (65 to 83 pA at tt, 41 to 49 at ff_hot) and lowers r at
* tt to 1.82 GOhm (pr_r, at least 1.8): design log, item 75.
* Every device is at most 10 um long (the kit's sg13_lv models are fitted to 10 um: review R15); the
* limits come from the followers and widths, not from long stacks. Parallel fingers are separate
* instances (the kit's m copies share one mismatch draw, so they would not average in simulation).
* The channel (spice/hamic_afe.spice) gives m1 to m3 a starting guess (.nodeset) for its operating
* point: ngspice takes a .nodeset only on nodes defined before it, so it stands in the level above,
* after the instances, and names the nets m1 to m3 that the schematic and the drawn cell share.
* The n-wells sit on m1 (PMOS E and 1), m2 and m3; their junctions to the substrate are not in this
* netlist (signoff/pending, pr_well_junction): `make well` adds them at ff_hot.
.subckt hamic_pr a b vbpr vdd vss
* opposite half, a to m1: 0.4 um / 10 um on vg1, the same device as half 1 (its If is half 1's)
XMPE1 a vg1 m1 m1 sg13_lv_pmos w=0.4u l=10u
* half 1, m1 to m2: 0.4 um / 10 um; its If falls at ff_hot (0.59 of tt with this follower), 10 um the
* longest length in the kit's fitted range
XMP11 m2 vg1 m1 m1 sg13_lv_pmos w=0.4u l=10u
* follower 1: 4 in series x 4 in parallel of the 0.6 um / 0.3 um four-finger unit (W/L 8, deep weak
* inversion at 7.5 nA: If ss/tt high, ff/tt low), 11.5 um2 of gate for matching
XMF11a vdd m1 mf1_1 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF11b vdd m1 mf1_1 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF11c vdd m1 mf1_1 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF11d vdd m1 mf1_1 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF12a mf1_1 m1 mf1_2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF12b mf1_1 m1 mf1_2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF12c mf1_1 m1 mf1_2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF12d mf1_1 m1 mf1_2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF13a mf1_2 m1 mf1_3 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF13b mf1_2 m1 mf1_3 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF13c mf1_2 m1 mf1_3 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF13d mf1_2 m1 mf1_3 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF14a mf1_3 m1 vg1 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF14b mf1_3 m1 vg1 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF14c mf1_3 m1 vg1 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
XMF14d mf1_3 m1 vg1 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
* sink 1, 7.5 nA: four 0.15 um / 10 um in series on vbpr, the unit of the vbpr diode in hamic_bias
XMS11 vg1 vbpr ms1_1 vss sg13_lv_nmos w=0.15u l=10u
XMS12 ms1_1 vbpr ms1_2 vss sg13_lv_nmos w=0.15u l=10u
XMS13 ms1_2 vbpr ms1_3 vss sg13_lv_nmos w=0.15u l=10u
XMS14 ms1_3 vbpr vss vss sg13_lv_nmos w=0.15u l=10u
* half 2, m2 to m3: as half 1
XMP21 m3 vg2 m2 m2 sg13_lv_pmos w=0.4u l=10u
* follower 2 and sink 2: as follower 1 and sink 1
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
XMS21 vg2 vbpr ms2_1 vss sg13_lv_nmos w=0.15u l=10u
XMS22 ms2_1 vbpr ms2_2 vss sg13_lv_nmos w=0.15u l=10u
XMS23 ms2_2 vbpr ms2_3 vss sg13_lv_nmos w=0.15u l=10u
XMS24 ms2_3 vbpr vss vss sg13_lv_nmos w=0.15u l=10u
* half 3, m3 to b: four 0.15 um / 10 um fingers (If 0.48 of tt at ss_cold with its follower)
XMP31a b vg3 m3 m3 sg13_lv_pmos w=0.15u l=10u
XMP31b b vg3 m3 m3 sg13_lv_pmos w=0.15u l=10u
XMP31c b vg3 m3 m3 sg13_lv_pmos w=0.15u l=10u
XMP31d b vg3 m3 m3 sg13_lv_pmos w=0.15u l=10u
* follower 3: 4 in series x 4 in parallel of 0.5 um / 1 um (W/L 0.125: its VGS at 7.5 nA rises in the
* cold by more than the PMOS threshold), 8 um2 of gate
XMF31a vdd m3 mf3_1 vss sg13_lv_nmos w=0.5u l=1u
XMF31b vdd m3 mf3_1 vss sg13_lv_nmos w=0.5u l=1u
XMF31c vdd m3 mf3_1 vss sg13_lv_nmos w=0.5u l=1u
XMF31d vdd m3 mf3_1 vss sg13_lv_nmos w=0.5u l=1u
XMF32a mf3_1 m3 mf3_2 vss sg13_lv_nmos w=0.5u l=1u
XMF32b mf3_1 m3 mf3_2 vss sg13_lv_nmos w=0.5u l=1u
XMF32c mf3_1 m3 mf3_2 vss sg13_lv_nmos w=0.5u l=1u
XMF32d mf3_1 m3 mf3_2 vss sg13_lv_nmos w=0.5u l=1u
XMF33a mf3_2 m3 mf3_3 vss sg13_lv_nmos w=0.5u l=1u
XMF33b mf3_2 m3 mf3_3 vss sg13_lv_nmos w=0.5u l=1u
XMF33c mf3_2 m3 mf3_3 vss sg13_lv_nmos w=0.5u l=1u
XMF33d mf3_2 m3 mf3_3 vss sg13_lv_nmos w=0.5u l=1u
XMF34a mf3_3 m3 vg3 vss sg13_lv_nmos w=0.5u l=1u
XMF34b mf3_3 m3 vg3 vss sg13_lv_nmos w=0.5u l=1u
XMF34c mf3_3 m3 vg3 vss sg13_lv_nmos w=0.5u l=1u
XMF34d mf3_3 m3 vg3 vss sg13_lv_nmos w=0.5u l=1u
* sink 3: as sink 1
XMS31 vg3 vbpr ms3_1 vss sg13_lv_nmos w=0.15u l=10u
XMS32 ms3_1 vbpr ms3_2 vss sg13_lv_nmos w=0.15u l=10u
XMS33 ms3_2 vbpr ms3_3 vss sg13_lv_nmos w=0.15u l=10u
XMS34 ms3_3 vbpr vss vss sg13_lv_nmos w=0.15u l=10u
.ends hamic_pr
