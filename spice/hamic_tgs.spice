* hamic_tgs: single transmission gate of least gate current: S_REF (ref to inp) and S_WE (we to inn).
* Ports: a b (the ends, interchangeable), en (0/vdd, active high: a to b when en = 1), vdd, vss.
* Design (second design review, R10; third review, R23): on, the NMOS carries ref (the bath, 0.2 V) to
* inp with its gate at vdd; its gate tunnels into the channel and at DC all of it leaves through the
* reference electrode, whose 1 GOhm turns it into ref's offset from the bath after a long recording, which
* the hold switches then join to we at the next break (bench hold). At L = 0.13 um the kit's minimum
* width, 0.15 um, tunnels 0.64 / 0.15 / 3.0 pA at tt / ss_cold / ff_hot against 3.3 / 0.72 / 15.5 pA
* at 0.3 um (VGS = vdd - 0.2 V; python3 gmid/switch_sweep.py), for 15 to 20 % more Ron: the narrow
* device's effective width is above its drawn one. Ron at 0.2 V: 4.2 / 7.6 / 7.7 / 3.1 / 3.5 kOhm at tt /
* ss_cold / ss_hot / ff_cold / ff_hot (`signoff sim signoff/hamic_tgs.toml ron --corner ...` on the
* drawn cell), in series with the reference side's Cs (200 pF): a pole at 103 kHz or more, and 4kT Ron
* of 0.8 uVrms over 10 Hz to 10 kHz at tt. Off, it sits between ref and
* inp, which the hold switch ties to ref in IDLE: no isolation is needed there (S_TREF, a T-switch,
* isolates inp from vss). As S_WE it carries the DAC current into inn in TEST and ties we to Cs at the
* CC make within nanoseconds (we alone has only its 0.5 pF pad); off, both its ends sit at the bath.
.subckt hamic_tgs a b en vdd vss
* NMOS 0.15 / 0.13 um, the kit's minimum: the least gate current (a fifth of 0.3 um's) for a Ron under
* 8 kOhm at the slow corners (L = 0.13 um tunnels 8 times less than L = 0.25 um at the same W)
XMN a en b vss sg13_lv_nmos w=0.15u l=0.13u
* PMOS: the kit's minimum, for the range above about 0.6 V (at the bath it does not conduct)
XMP a enb b vdd sg13_lv_pmos w=0.15u l=0.13u
* inverter en -> enb: minimum size
XIP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends hamic_tgs
