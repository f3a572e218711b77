* hamic_pr: balanced series PMOS pseudo-resistor (across Cf, x to out, and its twin from y to vref).
* Ports: a b (the two ends, interchangeable), vss (substrate: for the n-well junction, see below).
* First cut, sized at tt for the input pair's gate current (docs/design-log.md, items 2 and 3): that
* current, about +30 pA into x and y at tt, must leave through this element with a small drop, while
* its small-signal resistance sets f_hp = 1 / (2 pi r Cf) with Cf = 10 pF.
* Structure (A 16-Channel CMOS Reconfigurable Recording Unit ..., section 2.3.3): two diode-connected
* PMOS back to back, gate on the outer node, sources on the common n-well node m: current a -> b runs
* forward through the b-side device (a subthreshold diode) and through the a-side one at VSG = 0
* (its off current) and its drain-well junction; symmetric under a <-> b, no bias.
* Measured on this element alone at tt (hand run, 32 pA forced in): 87 mV drop, 3.3 GOhm small-signal,
* f_hp 4.8 Hz with Cf = 10 pF. It does not hold at the corners: 0.62 V drop at ss_cold with 17 pA,
* 0.05 GOhm (f_hp 344 Hz) at ff_hot. A pseudo-resistor biased from a replica is the fix under design.
* The n-well to substrate junction (the kit's ddnwpsub, about 1 pA at ff_hot for a 12 x 12 um well) is
* not in this netlist: the sign-off tool refuses that kit subcircuit (signoff/pending, 'tool:' row).
.subckt hamic_pr a b vss
* 2 um / 0.13 um: the widest, shortest device whose off current at VSG = 0 (about 60 pA at tt) carries
* the gate current with margin; longer or narrower devices drop 0.25 to 0.9 V at 32 pA (hand-run sweep)
XMa a a m m sg13_lv_pmos w=2u l=0.13u
XMb b b m m sg13_lv_pmos w=2u l=0.13u
.ends hamic_pr
