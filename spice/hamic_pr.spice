* hamic_pr: balanced series PMOS pseudo-resistor (feedback resistor across Cf, and its twin from y to vref).
* Ports: a b (the two ends, interchangeable), vss (substrate, for the n-well junction).
* Design (A 16-Channel CMOS Reconfigurable Recording Unit ..., section 2.3.3): non-tunable PMOS
* pseudo-resistor, each device diode-connected (gate on its outer node, toward a or b): one polarity
* conducts as a subthreshold PMOS, the other through the drain-well junction. A mirrored chain on each
* side makes it symmetric under a <-> b, with no bias. At 0 V across each device gives R = UT / I_off
* (VSG = 0), so R grows with the number of devices in series and with L/W: 8 devices give 75 GOhm at
* ff_hot (>= 60 GOhm needed for f_hp <= 3 Hz with Cf = 1 pF at cap bcs), 6.5 TOhm at tt.
* All eight devices share one n-well on the centre node m; its junction to the substrate is the kit's
* n-well to p-substrate diode ddnwpsub. Needs .option gmin <= 1e-16: at the default 1e-12 the
* simulator's gmin across that diode is larger than the junction itself.
.subckt hamic_pr a b vss
* side a: a -> a1 -> a2 -> a3 -> m; W at the kit minimum and L at the 10 um limit for the lowest I_off
XMa1 a  a  a1 m sg13_lv_pmos w=0.15u l=10u
XMa2 a1 a1 a2 m sg13_lv_pmos w=0.15u l=10u
XMa3 a2 a2 a3 m sg13_lv_pmos w=0.15u l=10u
XMa4 a3 a3 m  m sg13_lv_pmos w=0.15u l=10u
* side b: the mirror image of side a, for symmetry under a <-> b
XMb1 b  b  b1 m sg13_lv_pmos w=0.15u l=10u
XMb2 b1 b1 b2 m sg13_lv_pmos w=0.15u l=10u
XMb3 b2 b2 b3 m sg13_lv_pmos w=0.15u l=10u
XMb4 b3 b3 m  m sg13_lv_pmos w=0.15u l=10u
* n-well m to substrate: 12 um x 12 um estimated for the 8 devices side by side plus the ntap (to be
* replaced by the drawn well); about 0.7 pA at ff_hot, mostly the perimeter term
XDW m vss ddnwpsub w=12u l=12u
.ends hamic_pr
