* hamic_tgt: T-switch, two NMOS in series whose middle node m is tied to a quiet level (port tie) while
* the switch is off. The channel's isolating input switch S_MEA (tie = ref, the bath); hamic_tgt_lk is
* the same switch at the kit's minimum width for the test switches S_TR and S_TREF (tie = vref).
* Ports: a b (the ends, interchangeable), en (0/vdd, active high: a to b when en = 1), tie, vdd, vss.
* Design (second design review, R10 and R12):
* - On, the series NMOS carry the signal at the bath level (0.2 V), gate at vdd. Their gates tunnel into
*   the channel, and at DC that current can only leave through the electrode on a (the MEA electrode's
*   10 GOhm: a floating electrode's offset from the bath; with the holds, the step on we at a break:
*   third review, R23). At L = 0.13 um the kit's minimum width, 0.15 um, tunnels 0.64 / 0.15 / 3.0 pA
*   at tt / ss_cold / ff_hot against 3.3 / 0.72 / 15.5 pA at 0.3 um (python3 gmid/switch_sweep.py), for
*   15 to 20 % more Ron; L = 0.13 um tunnels 8 times less than L = 0.25 um at the same W and has the
*   lower Ron, so both are the kit's minimum. Ron of the pair at 0.2 V: 8.5 / 15.2 / 15.5 / 6.2 / 7.0
*   kOhm at tt / ss_cold / ss_hot / ff_cold / ff_hot (`signoff sim signoff/hamic_tgt.toml ron --corner
*   ...` on the drawn cell; with Cs = 200 pF a pole at 51 kHz or more). hamic_tgt_lk now has the same
*   devices; it stays a cell of its own for the test switches, whose tie is vref.
* - Off, m sits at tie, so the inner NMOS (m to b) has about 0 V across it (S_MEA: b = inn, at the bath
*   level in CC mode) or its gate 0.2 V below its source (S_TR, S_TREF: m at vref 0.5 V, inn or inp at
*   0.2 V): 0.4 pA at ff_hot against 141 pA for one 0.15 um NMOS with 0.2 V on its drain and its gate
*   and source at 0 V. The outer NMOS leaks to tie, not to b.
* - NMOS only: at the bath level a PMOS does not conduct (VSG 0.2 V), and off (gate at vdd) its overlap
*   tunnels into each side, which the MEA electrode's 10 GOhm turns into millivolts in IDLE and the
*   CC make into a kick at we (docs/design-log.md, item 39).
*   The channel's inputs are specified at the bath level (architecture: 0.20 V).
* - The tie NMOS holds m against picoamperes only: minimum size.
* Device figures: python3 gmid/switch_sweep.py (sg13_lv_nmos at the three corners, 0.2 V on source and
* drain); the channel's figures come from the electrode, leak, inl and modes benches.
.subckt hamic_tgt a b en tie vdd vss
* outer NMOS, a to m: 0.15 um / 0.13 um, the kit's minimum (least gate current; Ron x Cs pole above 50 kHz)
XMN1 a en m vss sg13_lv_nmos w=0.15u l=0.13u
* inner NMOS, m to b: as the outer one
XMN2 m en b vss sg13_lv_nmos w=0.15u l=0.13u
* tie, m to tie while off (gate enb): minimum size
XMT m enb tie vss sg13_lv_nmos w=0.15u l=0.13u
* inverter en -> enb: minimum size (1 MHz logic; 10 ns edges need no drive)
XIP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends hamic_tgt
