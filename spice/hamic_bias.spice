* hamic_bias: bias of the HAMIC channel from the bench reference current.
* Ports: iref (500 nA pushed in from vdd by the bench, into an NMOS diode; the diode's gate is the
*        sink gate line of the cascoded NMOS mirrors, vbn in the OTA), vbp (tail gate, plain PMOS
*        mirror), vbnc (NMOS cascode gate),
*        vbpc (gate of the OTA's PMOS load cascodes), idac (cascoded NMOS mirror output: sinks
*        about 20 nA from the DAC's PMOS reference diode, 0.3 to 0.5 V below vdd), vbpr (NMOS gate
*        line of the pseudo-resistors' 7.5 nA follower sinks), vdd, vss.
* Design: the iref diode is a replica of the OTA sinks (3 x 10 um in series, 1.375 um fingers, 1:11);
* every mirror on the iref node uses the same 1.375 um wide segment, 10 um long (idac's 9.45 um, below),
* so the ratios hold across corners. The sinks' gates sit on the diode's own node. A 100 kOhm rhigh
* between them (a filter of the reference noise) had vbn's only DC path through the resistor, and the
* simulator found a false operating point there (vbn near -1e12 V, the bias off, the r3_cmc resistor
* past its vmax: modes at tt; and the op at ss, 1.32 V, 70 C fell back to the transient start): taken
* out (design log, item 85). Its corner with the gate line's capacitance was in the MHz, far above the
* band, and the sinks' common noise leaves the OTA's output through its mirror. Three 250 nA branches
* (1:2 of the diode) make vbp (PMOS diode, 1:32 of the tail), vbnc and vbpc.
* - Branch 3 (vbp): a sink stack of one OTA-sink finger under a cascode on vbnc at the OTA cascode's
*   density, its drain near the folding nodes, so that the tail's 1:32 copies the sinks' own current.
* - Branch 2 (vbnc): a cascode replica at the OTA cascode's density over ten series segments of the
*   sink's 1.375 um finger with their gates on vbnc (a Sooch stack built of the sink's own segment).
*   Its drop scales with the sinks' VDSsat over process and temperature: the sinks keep 33 to 49 mV
*   and the output cascode 41 to 141 mV over VDSsat (op bench, `signoff run signoff/hamic.toml` at
*   f195224: the 28 of 30 range points that converge; ff at 35 C, 1.32 V falls back to the transient
*   start). The replica of 0.23 um triode devices it replaces followed neither the sinks' VDSsat over
*   process nor the room's centre over temperature (design review R19).
* - Branch 4 (vbpc): a PMOS cascode replica over a triode PMOS (Sooch) for the load mirror's room.
* idac is one 1.375 um segment wide and 38 segments of 9.45 um long against the diode's 2 x 3 of 10 um:
* 1:23.9 by W/L, trimmed by simulation so that the DAC's unit is 2.0 nA at tt (at 1:25.3 it was 1.94 nA,
* the mirror's and the DAC reference's VDS differences; design log, item 11).
* vbpr: gate line of the hamic_pr follower sinks, 15 nA from vbp (see below).
* Own current: 500 nA iref + 3 x 250 nA + 21 nA (idac) + 15 nA (vbpr) = 1.29 uA (the pseudo-resistors'
* six follower sinks add 45 nA).
.subckt hamic_bias iref vbp vbnc vbpc idac vbpr vdd vss
* iref diode: nmos_tt L=10: 0.5 uA in 2 x 1.375 um, 3 in series: ID/W=5.5e-7 A/um a segment, gm/ID 10,
* VDSsat 0.19 V
XMN0A iref iref n0a vss sg13_lv_nmos w=2.75u l=10u ng=2
XMN0B n0a iref n0b vss sg13_lv_nmos w=2.75u l=10u ng=2
XMN0C n0b iref vss vss sg13_lv_nmos w=2.75u l=10u ng=2
* branch 3 (vbp): cascoded 250 nA sink (one 1.375 um segment wide) pulls a PMOS diode, 1:32 of the tail
* (3.75 um finger)
* cascode at the OTA cascode's density (1:6 of 10.4 um / 10 um at 1:6 of its 1.5 uA): a3 sits 10 to
* 30 mV under the folding nodes and the stack below keeps 14 to 24 mV over VDSsat, so the branch copies
* the sinks' current at about their own VDS (at 0.25 um / 5 um a3 sat 50 mV lower and the tail ran 3 to
* 5 % under 32 x 250 nA at 1.08 V)
XMC3 vbp vbnc a3 vss sg13_lv_nmos w=1.733u l=10u
* start-up: bypasses the cascode when a3 is low. vbp, vbnc and branch 3 form a loop with a zero-current
* state (vbp at vdd, vbnc 0.07 V; the simulator's operating point ended there at ss_cold, design log
* item 13). There the iref node (the sinks' gate line) is still set by the reference current, so this
* device pulls vbp down. In operation a3 sits 0.20 V (ss, 1.08 V, 0 C) to 0.06 V (ff, 1.32 V, 70 C)
* below the iref node: it takes a few nA at most beside the cascode, and the sink stack still sets the
* branch current. 1 um / 1 um: strong enough to leave the zero state at ss_cold (0.15 um / 10 um was
* not)
XMS3 vbp iref a3 vss sg13_lv_nmos w=1u l=1u
XMN3A a3 iref n3a vss sg13_lv_nmos w=1.375u l=10u
XMN3B n3a iref n3b vss sg13_lv_nmos w=1.375u l=10u
XMN3C n3b iref vss vss sg13_lv_nmos w=1.375u l=10u
* pmos_tt L=1 gm/ID=25 (same density as the tail)
XMPB vbp vbp vdd vdd sg13_lv_pmos w=3.75u l=1u
* branch 2 (vbnc): 250 nA from a PMOS on vbp (1:1 of the diode) into an NMOS cascode replica (W/L 1:6
* of the OTA cascode at 1:6 of its current, same L: the same VGS) over a Sooch stack of ten segments of
* the sink's finger (1.375 um), gates on vbnc. The stack's drop b2 is the folding nodes' level; built
* from the sink's own segment it follows the sinks' VDSsat over process (within 7 mV from ss to ff) and
* temperature. Its length sets the folding nodes (with the half-density branch-3 cascode, on the bias
* and the OTA's schematic alone, out held at vref): 10 x 10 um put them 5 mV under the room's centre
* at ss, 70 C, 11 x 10 um 13 mV over it; 10 x 9.45 um (idac's segment) puts them near the centre there
* (sinks 44 mV, output cascode 44 mV over VDSsat at ss_hot, signoff sim signoff/hamic.toml op)
XMP2 vbnc vbp vdd vdd sg13_lv_pmos w=3.75u l=1u
XMCB vbnc vbnc b2 vss sg13_lv_nmos w=1.733u l=10u
XMB2A b2 vbnc b2s1 vss sg13_lv_nmos w=1.375u l=9.45u
XMB2B b2s1 vbnc b2s2 vss sg13_lv_nmos w=1.375u l=9.45u
XMB2C b2s2 vbnc b2s3 vss sg13_lv_nmos w=1.375u l=9.45u
XMB2D b2s3 vbnc b2s4 vss sg13_lv_nmos w=1.375u l=9.45u
XMB2E b2s4 vbnc b2s5 vss sg13_lv_nmos w=1.375u l=9.45u
XMB2F b2s5 vbnc b2s6 vss sg13_lv_nmos w=1.375u l=9.45u
XMB2G b2s6 vbnc b2s7 vss sg13_lv_nmos w=1.375u l=9.45u
XMB2H b2s7 vbnc b2s8 vss sg13_lv_nmos w=1.375u l=9.45u
XMB2I b2s8 vbnc b2s9 vss sg13_lv_nmos w=1.375u l=9.45u
XMB2J b2s9 vbnc vss vss sg13_lv_nmos w=1.375u l=9.45u
* branch 4 (vbpc): 250 nA sink (uncascoded: vbpc is only 0.23 V at ss_cold) pulls the PMOS cascode
* replica (0.4 um x 2 um, 1:6 of the OTA's load cascode) over a triode PMOS with its gate on vbpc
* (sized by simulation: load-mirror VSD 0.25 V tt, 0.24 V ss_cold, 0.27 V ff_hot)
XMN4A vbpc iref n4a vss sg13_lv_nmos w=1.375u l=10u
XMN4B n4a iref n4b vss sg13_lv_nmos w=1.375u l=10u
XMN4C n4b iref vss vss sg13_lv_nmos w=1.375u l=10u
XMPCB vbpc vbpc b4 vdd sg13_lv_pmos w=0.4u l=2u
XMPB4 b4 vbpc vdd vdd sg13_lv_pmos w=0.25u l=10u
* idac, about 20.6 nA: cascode on vbnc over 38 x (1.375 um x 9.45 um) in series on vbn (W/L 1:23.9 of
* the diode)
XMIC idac vbnc ai0 vss sg13_lv_nmos w=0.3u l=2u
XMI1 ai0 iref ai1 vss sg13_lv_nmos w=1.375u l=9.45u
XMI2 ai1 iref ai2 vss sg13_lv_nmos w=1.375u l=9.45u
XMI3 ai2 iref ai3 vss sg13_lv_nmos w=1.375u l=9.45u
XMI4 ai3 iref ai4 vss sg13_lv_nmos w=1.375u l=9.45u
XMI5 ai4 iref ai5 vss sg13_lv_nmos w=1.375u l=9.45u
XMI6 ai5 iref ai6 vss sg13_lv_nmos w=1.375u l=9.45u
XMI7 ai6 iref ai7 vss sg13_lv_nmos w=1.375u l=9.45u
XMI8 ai7 iref ai8 vss sg13_lv_nmos w=1.375u l=9.45u
XMI9 ai8 iref ai9 vss sg13_lv_nmos w=1.375u l=9.45u
XMI10 ai9 iref ai10 vss sg13_lv_nmos w=1.375u l=9.45u
XMI11 ai10 iref ai11 vss sg13_lv_nmos w=1.375u l=9.45u
XMI12 ai11 iref ai12 vss sg13_lv_nmos w=1.375u l=9.45u
XMI13 ai12 iref ai13 vss sg13_lv_nmos w=1.375u l=9.45u
XMI14 ai13 iref ai14 vss sg13_lv_nmos w=1.375u l=9.45u
XMI15 ai14 iref ai15 vss sg13_lv_nmos w=1.375u l=9.45u
XMI16 ai15 iref ai16 vss sg13_lv_nmos w=1.375u l=9.45u
XMI17 ai16 iref ai17 vss sg13_lv_nmos w=1.375u l=9.45u
XMI18 ai17 iref ai18 vss sg13_lv_nmos w=1.375u l=9.45u
XMI19 ai18 iref ai19 vss sg13_lv_nmos w=1.375u l=9.45u
XMI20 ai19 iref ai20 vss sg13_lv_nmos w=1.375u l=9.45u
XMI21 ai20 iref ai21 vss sg13_lv_nmos w=1.375u l=9.45u
XMI22 ai21 iref ai22 vss sg13_lv_nmos w=1.375u l=9.45u
XMI23 ai22 iref ai23 vss sg13_lv_nmos w=1.375u l=9.45u
XMI24 ai23 iref ai24 vss sg13_lv_nmos w=1.375u l=9.45u
XMI25 ai24 iref ai25 vss sg13_lv_nmos w=1.375u l=9.45u
XMI26 ai25 iref ai26 vss sg13_lv_nmos w=1.375u l=9.45u
XMI27 ai26 iref ai27 vss sg13_lv_nmos w=1.375u l=9.45u
XMI28 ai27 iref ai28 vss sg13_lv_nmos w=1.375u l=9.45u
XMI29 ai28 iref ai29 vss sg13_lv_nmos w=1.375u l=9.45u
XMI30 ai29 iref ai30 vss sg13_lv_nmos w=1.375u l=9.45u
XMI31 ai30 iref ai31 vss sg13_lv_nmos w=1.375u l=9.45u
XMI32 ai31 iref ai32 vss sg13_lv_nmos w=1.375u l=9.45u
XMI33 ai32 iref ai33 vss sg13_lv_nmos w=1.375u l=9.45u
XMI34 ai33 iref ai34 vss sg13_lv_nmos w=1.375u l=9.45u
XMI35 ai34 iref ai35 vss sg13_lv_nmos w=1.375u l=9.45u
XMI36 ai35 iref ai36 vss sg13_lv_nmos w=1.375u l=9.45u
XMI37 ai36 iref ai37 vss sg13_lv_nmos w=1.375u l=9.45u
XMI38 ai37 iref vss vss sg13_lv_nmos w=1.375u l=9.45u
* vbpr: gate line of the pseudo-resistors' follower sinks (hamic_pr: three sinks of 7.5 nA a cell, two
* cells). 16 units of the vbp diode (3.75 um / 1 um) in series: 1:16 of its 250 nA, about 15 nA at every
* corner; into an NMOS diode of four 0.3 um (2 x 0.15 um fingers) / 10 um in series, twice the hamic_pr
* sink (four 0.15 um / 10 um in series): long and narrow so that its VGS stays above 4 UT at ff_hot and
* the sinks, with 0.1 to 0.4 V across them, copy it within 5 % (7.33 / 7.56 / 7.86 nA at ss_cold / tt /
* ff_hot: isink_na, signoff sim signoff/hamic.toml pr --corner CORNER)
XMR1 r1 vbp vdd vdd sg13_lv_pmos w=3.75u l=1u
XMR2 r2 vbp r1 vdd sg13_lv_pmos w=3.75u l=1u
XMR3 r3 vbp r2 vdd sg13_lv_pmos w=3.75u l=1u
XMR4 r4 vbp r3 vdd sg13_lv_pmos w=3.75u l=1u
XMR5 r5 vbp r4 vdd sg13_lv_pmos w=3.75u l=1u
XMR6 r6 vbp r5 vdd sg13_lv_pmos w=3.75u l=1u
XMR7 r7 vbp r6 vdd sg13_lv_pmos w=3.75u l=1u
XMR8 r8 vbp r7 vdd sg13_lv_pmos w=3.75u l=1u
XMR9 r9 vbp r8 vdd sg13_lv_pmos w=3.75u l=1u
XMR10 r10 vbp r9 vdd sg13_lv_pmos w=3.75u l=1u
XMR11 r11 vbp r10 vdd sg13_lv_pmos w=3.75u l=1u
XMR12 r12 vbp r11 vdd sg13_lv_pmos w=3.75u l=1u
XMR13 r13 vbp r12 vdd sg13_lv_pmos w=3.75u l=1u
XMR14 r14 vbp r13 vdd sg13_lv_pmos w=3.75u l=1u
XMR15 r15 vbp r14 vdd sg13_lv_pmos w=3.75u l=1u
XMR16 vbpr vbp r15 vdd sg13_lv_pmos w=3.75u l=1u
XMNRA vbpr vbpr nr1 vss sg13_lv_nmos w=0.3u l=10u ng=2
XMNRB nr1 vbpr nr2 vss sg13_lv_nmos w=0.3u l=10u ng=2
XMNRC nr2 vbpr nr3 vss sg13_lv_nmos w=0.3u l=10u ng=2
XMNRD nr3 vbpr vss vss sg13_lv_nmos w=0.3u l=10u ng=2
.ends hamic_bias
