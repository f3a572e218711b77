* hamic_tgt_lk: the T-switch of hamic_tgt (see there) at the kit's minimum width, for the test switches
* S_TR (inn to the test resistor) and S_TREF (inp to vss), tie = vref: they carry at most the DAC's 30 nA
* (S_TR) or nothing (S_TREF), so their Ron is free, and off, with m at vref, the inner NMOS has its gate
* 0.2 V below its source: 0.4 pA at ff_hot against 141 pA for one minimum NMOS with 0.2 V on its drain
* (python3 gmid/switch_sweep.py).
* Ports: a b (the ends), en (0/vdd, active high), tie, vdd, vss.
.subckt hamic_tgt_lk a b en tie vdd vss
* outer NMOS, a to m: the kit's minimum, 0.15 um / 0.13 um
XMN1 a en m vss sg13_lv_nmos w=0.15u l=0.13u
* inner NMOS, m to b: the kit's minimum
XMN2 m en b vss sg13_lv_nmos w=0.15u l=0.13u
* tie, m to tie while off (gate enb): minimum size
XMT m enb tie vss sg13_lv_nmos w=0.15u l=0.13u
* inverter en -> enb: minimum size (1 MHz logic; 10 ns edges need no drive)
XIP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends hamic_tgt_lk
