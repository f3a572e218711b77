* hamic_tg_lk: minimum-size CMOS transmission gate with its own inverter, the channel's low-leakage switch.
* Ports: a b (the two ends, interchangeable), en (0/vdd, active high: a to b when en = 1), vdd, vss.
* Serves the switches whose Ron is not in a signal's gain or noise and whose leakage is: S_RX and S_RY
* (across the TOhm pseudo-resistors: reset only) and the hold switches S_HN, S_HW, S_HP (inn to ref
* and we, inp to ref, in IDLE and each dead time). The input and test switches are hamic_tgt,
* hamic_tgt_lk, hamic_tgs and hamic_tgk (second design review, R10 to R12).
* Design: off leakage at ff_hot is gate-overlap tunnelling of the 1.97 nm oxide (about 0.4 pA/um of
* NMOS width at 0.5 V gate-to-drain, 1.6 pA/um of PMOS width at 0.8 V), the PMOS drain junction to
* its n-well, and, with a terminal at vss, NMOS subthreshold conduction at VGS = 0 (about 0.2 nA per
* 0.15 um device): all grow with W, none falls with L (this kit's NMOS leaks more at longer L), so both
* devices are at the kit's minimum W and L. Ron at ss_cold is about 30 kOhm at 0.4 V and 0.8 MOhm at
* mid-rail: fine for 30 nA (60 uV) and for a reset held for milliseconds.
.subckt hamic_tg_lk a b en vdd vss
* NMOS: 0.15 um / 0.13 um, the kit's minimum: least junction, overlap and subthreshold leakage
XMN a en b vss sg13_lv_nmos w=0.15u l=0.13u
* PMOS: 0.15 um / 0.13 um, the kit's minimum: least junction and overlap leakage; conducts above 0.6 V
XMP a enb b vdd sg13_lv_pmos w=0.15u l=0.13u
* inverter en -> enb for the PMOS gate: minimum size
XIP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends hamic_tg_lk
