* hamic_tgk: minimum transmission gate with a keeper, the DAC's output switch S_CC (iout to we).
* Ports: a b (a = iout, the DAC side; b = we), en (0/vdd, active high: a to b when en = 1), vdd, vss.
* Design (second design review, R11): the gate is hamic_tg_lk's (minimum NMOS and PMOS: it carries at
* most 30 nA and its leakage matters, not its Ron). While it is off, the DAC's zero-code leakage has no
* other path out of iout, which then rose toward vdd and brought its charge onto we at the CC make: we
* kicked by 55 / 48 / 63 mV at tt / ss_cold / ff_hot. The keeper, a minimum NMOS from a to b with its
* gate on enb, holds iout at we while the gate is off, carrying only that leakage (the leak bench's
* 44 pA at ff_hot: 44 uV across the cell fixture's 1 MOhm seal): at the make iout and we are at one
* level, and the kick is 0.27 / 0.13 / 4.6 mV.
* (modes bench at the three corners: kick_cc_mv; docs/design-log.md)
.subckt hamic_tgk a b en vdd vss
* NMOS and PMOS of the gate: 0.15 um / 0.13 um, the kit's minimum (least leakage)
XMN a en b vss sg13_lv_nmos w=0.15u l=0.13u
XMP a enb b vdd sg13_lv_pmos w=0.15u l=0.13u
* keeper, a to b while off: the kit's minimum NMOS
XMK a enb b vss sg13_lv_nmos w=0.15u l=0.13u
* inverter en -> enb: minimum size
XIP enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XIN enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends hamic_tgk
