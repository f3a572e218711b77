* hamic_tg: CMOS transmission gate with its own inverter, the channel's low-resistance switch.
* Ports: a b (the two ends, interchangeable), en (0/vdd, active high: a to b when en = 1), vdd, vss.
* Serves S_MEA, S_REF (in series with Cs at the 0.2 V bath: Ron <= 2 kOhm keeps its noise at 0.6 uVrms)
* and S_COL (out at vref +- 0.1 V onto the 5 pF column). The leakage-critical switches (S_WE, S_CC,
* S_TR, S_TREF, S_RX, S_RY) use hamic_tg_lk.
* Design: at ss_cold (1.08 V, 0 C) neither device has much overdrive at mid-rail (VT with body effect
* near 0.5 V), so the widths are set at 0.4 to 0.6 V. This kit's NMOS has a reverse short-channel
* effect: its VT falls as L grows up to about 0.5 um, so L = 0.25 um conducts more per um than
* L = 0.13 um at mid-rail; the PMOS is best at minimum L. Measured at ss_cold: Ron <= 1.5 kOhm from
* 0 to 0.4 V and <= 7.4 kOhm from 0.3 to 0.75 V.
.subckt hamic_tg a b en vdd vss
* NMOS: 2.4 um / 0.25 um, Ron <= 2 kOhm up to 0.4 V at ss_cold (4.2 kOhm um at 0.4 V), half the mid-rail conductance
XMN a en b vss sg13_lv_nmos w=2.4u l=0.25u
* PMOS: 4 um / 0.13 um, the other half at mid-rail and all of it above 0.65 V (8.3 kOhm um at 0.75 V)
XMP a enb b vdd sg13_lv_pmos w=4u l=0.13u
* inverter en -> enb for the PMOS gate: minimum size (1 MHz logic; 10 ns edges need no drive)
XIP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends hamic_tg
