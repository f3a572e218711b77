* hamic_pr: balanced series PMOS pseudo-resistor (across Cf, x to out, and its twin from y to vref).
* Ports: a b (the two ends, interchangeable in the I-V), vbpr (gate line of the follower sinks, from
*        hamic_bias), vdd (follower drains), vss.
* What it must do (docs/design-log.md, items 2, 3, 13 to 20 and 24): carry the input pair's net gate
* current (+19 / +39 / +48 pA into x and y at ss_cold / tt / ff_hot with x at vref, falling as x rises:
* 0.03 / 0.13 / 0.6 pA/mV) with a drop under 100 mV, keep a small-signal resistance of at least
* 1.6 GOhm there (f_hp <= 10 Hz with Cf = 10 pF), and do both in every mismatch sample.
* Structure (the balanced series PMOS element of "A 16-Channel CMOS Reconfigurable Recording Unit ...",
* section 2.3.3, with each stage's gate held by a follower): two balanced stages in series, a - stage 1
* - c1 - stage 2 - b. Each stage is two PMOS back to back, sources and n-well on a middle node m, gates
* on vg; an NMOS source follower (gate on m) holds vg one VGS below m, so the stage's VSG, and with it
* its forward current If, is set by the follower's bias and not by the node potentials. A stage
* carrying I drops UT ln((If+I)/(If-I)) and has r = UT (1/(If-I) + 1/(If+I)).
* Operating region: both cells (x and y side) are this cell; y settles where the gate current meets
* the element's I-V, the OTA copies y to x, and out sits at x minus the same drop, so out - vref is the
* difference of two drops at one current. That difference stays small only while no stage of the x
* cell reaches its current limit: then out runs toward the OTA's floor. I/If at the operating point,
* stage 1 / stage 2, If fitted to UT ln((If+I)/(If-I)) on the hand-run I-V of each stage: 0.33 /
* 0.40 at ss_cold, 0.83 / 0.34 at tt, 0.62 / 0.08 at ff_hot. At tt stage 1 is the closest: its drop
* reaches 100 mV at about 1.4 times the operating current (hand-run I-V), against an If spread of 7 to
* 9 %.
* The two stages share the drop in proportions that move with the corner: stage 1 (follower whose VGS
* follows the PMOS threshold most closely, If 1.72 / 1 / 1.18 at ss_cold / tt / ff_hot) sets r at tt
* and ff_hot; stage 2 (follower whose VGS rises faster than the PMOS threshold in the cold, If
* 0.50 / 1 / 3.3) adds r at ss_cold, where the gate current is 0.45 of tt.
* Mismatch: every device is a 16-unit (follower) or 4-unit (PMOS) composite of the unit geometry, so
* the corner shape of If stays that of the unit (hand run: ss/tt and ff/tt within 6 % of the single
* unit's) while the device area grows 16 and 4 times. Parallel fingers are written with m, and the kit's
* m copies share one mismatch draw in simulation, so the simulated spread is that of one finger moved
* four times: an upper bound for fingers drawn apart. Spread of If of one stage, 40 or 60 instances in one
* operating point on mos_tt_mismatch (hand run): 7 to 9 % (one sigma), against 20 % (old stage 1)
* and 29 to 31 % (old stage 2) for the single small devices.
* Stage order: stage 1 on a. The order and the internal node count decide whether the simulator's
* operating point converges from its zero start without the transient fallback (the node c1 between
* two current-limiting stages is what makes it fragile; one stage alone always converged). This order,
* with no .nodeset, converged in every nominal corner deck and in the 20 tt mismatch samples of the
* default draw, but not in 7 of a second draw of 20 (seed 2).
* The n-wells sit on m1 and m2 (no bias on a well junction); their junctions to the substrate are not
* in this netlist (signoff/pending, hamic_pr:well_junction): `make well` adds them at ff_hot and checks
* the channel's DC.
.subckt hamic_pr a b vbpr vdd vss
* stage 1 PMOS: four 0.15 um fingers (m=4), 26 um long. 0.15 um is the width whose If corner shape was
* measured with this follower; 26 um sets If at tt so that x shifts 72 mV (hand-run I-V sweep of L 8
* to 32 um, checked in the channel); 15.6 um2 a device for the threshold's share of the If spread
XM1A a vg1 m1 m1 sg13_lv_pmos w=0.15u l=26.0u m=4
XM1B c1 vg1 m1 m1 sg13_lv_pmos w=0.15u l=26.0u m=4
* stage 1 follower: 4 in series x 4 in parallel of the 0.6 um / 0.3 um four-finger unit: same W/L and
* current density as one unit (so the same VGS and the same If ratio ff/tt of 1.18, the least rise of
* the hand-run geometry sweep), 16 times its gate area (2.9 um2) for matching
XF11 vdd m1 f1_1 vss sg13_lv_nmos w=0.6u l=0.3u ng=4 m=4
XF12 f1_1 m1 f1_2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4 m=4
XF13 f1_2 m1 f1_3 vss sg13_lv_nmos w=0.6u l=0.3u ng=4 m=4
XF14 f1_3 m1 vg1 vss sg13_lv_nmos w=0.6u l=0.3u ng=4 m=4
* stage 1 sink, 7.5 nA: four 0.15 um / 10 um in series, the unit of the vbpr diode in hamic_bias (a
* 4x larger sink was measured and did not narrow the If spread: not used)
XS11 vg1 vbpr s1_1 vss sg13_lv_nmos w=0.15u l=10u m=1
XS12 s1_1 vbpr s1_2 vss sg13_lv_nmos w=0.15u l=10u m=1
XS13 s1_2 vbpr s1_3 vss sg13_lv_nmos w=0.15u l=10u m=1
XS14 s1_3 vbpr vss vss sg13_lv_nmos w=0.15u l=10u m=1
* stage 2 PMOS: four 0.15 um fingers, 6 um long: sets f_hp at ss_cold to 6.2 Hz without raising the tt
* shift by more than a few mV (fitted If 0.83 / 2.4 / 7 times stage 1's at ss_cold / tt / ff_hot)
XM2A c1 vg2 m2 m2 sg13_lv_pmos w=0.15u l=6.0u m=4
XM2B b vg2 m2 m2 sg13_lv_pmos w=0.15u l=6.0u m=4
* stage 2 follower: 4 in series x 4 in parallel of the 0.5 um / 1 um unit: its VGS at 7.5 nA rises in
* the cold by more than the PMOS threshold (If 0.50 of tt at ss_cold); 8 um2 of gate for matching
XF21 vdd m2 f2_1 vss sg13_lv_nmos w=0.5u l=1u m=4
XF22 f2_1 m2 f2_2 vss sg13_lv_nmos w=0.5u l=1u m=4
XF23 f2_2 m2 f2_3 vss sg13_lv_nmos w=0.5u l=1u m=4
XF24 f2_3 m2 vg2 vss sg13_lv_nmos w=0.5u l=1u m=4
* stage 2 sink, 7.5 nA: as stage 1's
XS21 vg2 vbpr s2_1 vss sg13_lv_nmos w=0.15u l=10u m=1
XS22 s2_1 vbpr s2_2 vss sg13_lv_nmos w=0.15u l=10u m=1
XS23 s2_2 vbpr s2_3 vss sg13_lv_nmos w=0.15u l=10u m=1
XS24 s2_3 vbpr vss vss sg13_lv_nmos w=0.15u l=10u m=1
.ends hamic_pr
