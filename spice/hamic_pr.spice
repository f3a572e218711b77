* hamic_pr: balanced series PMOS pseudo-resistor (across Cf, x to out, and its twin from y to vref).
* Ports: a b (the two ends, interchangeable in the I-V), vbpr (gate line of the follower sinks, from
*        hamic_bias), vdd (follower drains), vss.
* What it must do (docs/design-log.md, items 2, 3 and 13 to 20): carry the
* input pair's net gate current (+19 / +39 / +48 pA into x and y at ss_cold / tt / ff_hot with x at
* vref, falling as x rises: 0.03 / 0.13 / 0.6 pA/mV) with a drop under 100 mV, and keep a small-signal
* resistance of at least 1.6 GOhm there (f_hp <= 10 Hz with Cf = 10 pF).
* Structure (the balanced series PMOS element of "A 16-Channel CMOS Reconfigurable Recording Unit ...",
* section 2.3.3, with each stage's gate held by a follower): two balanced stages in series, a - stage 1
* - c - stage 2 - b. Each stage is two PMOS back to back, sources and n-well on a middle node m, gates
* on vg; an NMOS source follower (gate on m) holds vg one VGS below m, so the stage's VSG, and with it
* its forward (saturation) current If, is set by the follower's bias and not by the node potentials. A
* stage carrying I has drop UT ln((If+I)/(If-I)) and small-signal r = UT (1/(If-I) + 1/(If+I)); near If
* it limits the current and its r rises.
* The stages differ in how If moves across corners, and the one with the lower If limits:
*   stage 1 If = 24 / 55 / 208 pA (ss_cold / tt / ff_hot): it limits at ss_cold, where the gate
*           current is 0.45 of tt;
*   stage 2 If = 48 / 30 / 40 pA: it limits at tt and ff_hot (a short, narrow follower, whose VGS
*           follows the PMOS threshold most closely with temperature).
* If of each stage measured on that stage alone with its follower at 7.5 nA (hand run, b at 0.5 V).
* The n-wells sit on m1 and m2 (no bias on a well junction); their junctions to the substrate are not
* in this netlist (signoff/pending, hamic_pr:well_junction): `make well` adds them at ff_hot and checks
* the channel's DC (0.5 pA a cell; x moves by 0.3 mV).
* c lies between two current-limited stages: the simulator's operating point from an all-zero start
* fails at ss_cold without a starting guess there. The .nodeset below is that guess only; the solution
* it leads to satisfies every node's current sum like any other. It does not cure the TEST-mode
* operating point at ss_cold (step bench), which still falls back to the simulator's transient start.
.subckt hamic_pr a b vbpr vdd vss
* stage 1: 0.15 um, the narrowest PMOS (least well and gate area); 1.2 um long sets If = 24 pA at
* ss_cold, above the 17 pA to carry (3.5 Hz f_hp there)
XM1A a vg1 m1 m1 sg13_lv_pmos w=0.15u l=1.2u
XM1B c vg1 m1 m1 sg13_lv_pmos w=0.15u l=1.2u
* stage 1 follower, 0.5 um / 1 um: its VGS at 7.5 nA rises at ss_cold by more than the PMOS threshold,
* so If falls to 0.45 of tt there (a wider or longer follower falls further, a narrower one less)
XF1 vdd m1 vg1 vss sg13_lv_nmos w=0.5u l=1u
* stage 1 sink, 7.5 nA: four 0.15 um / 10 um in series, the unit of the vbpr diode in hamic_bias
XS1A vg1 vbpr s1a vss sg13_lv_nmos w=0.15u l=10u
XS1B s1a vbpr s1b vss sg13_lv_nmos w=0.15u l=10u
XS1C s1b vbpr s1c vss sg13_lv_nmos w=0.15u l=10u
XS1D s1c vbpr vss vss sg13_lv_nmos w=0.15u l=10u
* stage 2: 0.15 um; 4.5 um long sets If = 30 pA at tt (below the 39 pA at x = vref, so x rises until
* the gate current falls to what the stage carries) and 40 pA at ff_hot (below 48 pA, likewise)
XM2A c vg2 m2 m2 sg13_lv_pmos w=0.15u l=4.5u
XM2B b vg2 m2 m2 sg13_lv_pmos w=0.15u l=4.5u
* stage 2 follower: four 0.15 um fingers, 0.3 um long: the follower whose If rises least from tt to
* ff_hot (1.33 times; hand-run sweep of W 0.15 to 2 um, L 0.13 to 2 um); four fingers for matching
XF2 vdd m2 vg2 vss sg13_lv_nmos w=0.6u l=0.3u ng=4
* stage 2 sink, 7.5 nA: as stage 1's
XS2A vg2 vbpr s2a vss sg13_lv_nmos w=0.15u l=10u
XS2B s2a vbpr s2b vss sg13_lv_nmos w=0.15u l=10u
XS2C s2b vbpr s2c vss sg13_lv_nmos w=0.15u l=10u
XS2D s2c vbpr vss vss sg13_lv_nmos w=0.15u l=10u
.nodeset v(c)=0.5
.ends hamic_pr
