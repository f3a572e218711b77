* hamic_dac: 4-bit thermometer-coded unary current-steering DAC of the HAMIC channel, 15 units of 2 nA.
* Ports: t1..t15 (thermometer code, 0/vdd: unit k to iout when tk = 1, to dump when tk = 0), iout (DAC
*        output, to S_CC), dump (where unused units go; vss in hamic_afe), idac (gate line and reference
*        diode: the bias block sinks about 20.6 nA from it), vdd, vss.
* Design (reasoning of "A 16-Channel CMOS Reconfigurable Recording Unit ...", section 2.3.2: unary units
* for monotonicity and relaxed matching, long PMOS sources, a complementary switch that dumps the unit's
* current when it is off, so the source never collapses and iout leaks only through off switches).
* - Unit source: 4 separate PMOS, 2 um x 10 um each, in series (2 um / 40 um, 80 um2): sigma(VT) of
*   2.2 mV um / sqrt(80 um2) = 0.25 mV in weak inversion (gm/ID about 25 /V) is about 0.6 % of the unit,
*   and the fixed 4 nm width term is 0.2 % of 2 um; L is at the model's 10 um limit, so length comes
*   from the stack. Measured: sigma(unit) about 0.7 % (step bench over 20 mismatch samples at tt:
*   sigma of the code 15 to code 1 ratio 0.10 = 14.5 sigma(unit); signoff sim ... step --samples 20).
* - Cascode: 4 um x 1 um PMOS with its gate on the same line idac (self-biased cascode): at 80x the
*   source's W/L it sits in deep weak inversion, so the source keeps VSD = UT ln(1 + 80) + body effect,
*   about 0.11 V, enough for a weak-inversion source, and needs no second bias current. iout then
*   works up to about vdd - 0.2 V (the brief asks vdd - 0.35 V).
* - Reference: 10 copies of the unit's source stack and cascode (separate instances, 10 units),
*   drains on idac. The source stacks of reference and unit see the same VSD (each under a cascode on
*   the same gate line); the cascodes' drains differ (the reference's at idac, a VSG below vdd; a
*   unit's at iout, near the bath), so the ratio is 1:10 only to within the cascodes' output
*   conductance, which grows at fast and hot: code 15 gave 29.98 / 29.96 / 29.58 nA at tt / ss_cold /
*   ff_hot (row modes_icc15 in the whole run at e636143, with the bias's idac spread included).
* - Steering: two PMOS switches per unit, 0.3 um x 0.5 um (junction and gate-overlap leakage grow with W;
*   2 nA needs no width). The dump switch takes tk on its gate, the output switch takes tk inverted by
*   the unit's own inverter. An off switch has its gate at vdd and both terminals below vdd - 0.35 V,
*   so it is reverse biased (VSG <= -0.35 V).
* - dump goes to vss: below the whole iout range (0 to vdd - 0.35 V), so a dumping unit's cascode stays
*   in saturation and its drain rests where the on dump switch conducts 2 nA (about one VT above vss),
*   next to where it rests when steered to iout at the 0 to 0.23 V of the channel: the swing at a code
*   change is small. A dump voltage tracking iout would need a buffer (power, noise) for no DC gain.
* Own current: about 21 nA (reference) + 30 nA (units, to iout or dump).
.subckt hamic_dac t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 iout dump idac vdd vss

* ---- reference: 10 copies of the unit source and cascode, diode-connected on idac (about 20.6 nA) ----
* reference copy 1: source stack (4 x 2 um / 10 um, as a unit), then the cascode (4 um / 1 um) into idac
XMR1S1 rs1a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMR1S2 rs1b idac rs1a vdd sg13_lv_pmos w=2u l=10u
XMR1S3 rs1c idac rs1b vdd sg13_lv_pmos w=2u l=10u
XMR1S4 ra1 idac rs1c vdd sg13_lv_pmos w=2u l=10u
XMR1C idac idac ra1 vdd sg13_lv_pmos w=4u l=1u
* reference copy 2: as copy 1
XMR2S1 rs2a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMR2S2 rs2b idac rs2a vdd sg13_lv_pmos w=2u l=10u
XMR2S3 rs2c idac rs2b vdd sg13_lv_pmos w=2u l=10u
XMR2S4 ra2 idac rs2c vdd sg13_lv_pmos w=2u l=10u
XMR2C idac idac ra2 vdd sg13_lv_pmos w=4u l=1u
* reference copy 3: as copy 1
XMR3S1 rs3a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMR3S2 rs3b idac rs3a vdd sg13_lv_pmos w=2u l=10u
XMR3S3 rs3c idac rs3b vdd sg13_lv_pmos w=2u l=10u
XMR3S4 ra3 idac rs3c vdd sg13_lv_pmos w=2u l=10u
XMR3C idac idac ra3 vdd sg13_lv_pmos w=4u l=1u
* reference copy 4: as copy 1
XMR4S1 rs4a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMR4S2 rs4b idac rs4a vdd sg13_lv_pmos w=2u l=10u
XMR4S3 rs4c idac rs4b vdd sg13_lv_pmos w=2u l=10u
XMR4S4 ra4 idac rs4c vdd sg13_lv_pmos w=2u l=10u
XMR4C idac idac ra4 vdd sg13_lv_pmos w=4u l=1u
* reference copy 5: as copy 1
XMR5S1 rs5a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMR5S2 rs5b idac rs5a vdd sg13_lv_pmos w=2u l=10u
XMR5S3 rs5c idac rs5b vdd sg13_lv_pmos w=2u l=10u
XMR5S4 ra5 idac rs5c vdd sg13_lv_pmos w=2u l=10u
XMR5C idac idac ra5 vdd sg13_lv_pmos w=4u l=1u
* reference copy 6: as copy 1
XMR6S1 rs6a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMR6S2 rs6b idac rs6a vdd sg13_lv_pmos w=2u l=10u
XMR6S3 rs6c idac rs6b vdd sg13_lv_pmos w=2u l=10u
XMR6S4 ra6 idac rs6c vdd sg13_lv_pmos w=2u l=10u
XMR6C idac idac ra6 vdd sg13_lv_pmos w=4u l=1u
* reference copy 7: as copy 1
XMR7S1 rs7a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMR7S2 rs7b idac rs7a vdd sg13_lv_pmos w=2u l=10u
XMR7S3 rs7c idac rs7b vdd sg13_lv_pmos w=2u l=10u
XMR7S4 ra7 idac rs7c vdd sg13_lv_pmos w=2u l=10u
XMR7C idac idac ra7 vdd sg13_lv_pmos w=4u l=1u
* reference copy 8: as copy 1
XMR8S1 rs8a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMR8S2 rs8b idac rs8a vdd sg13_lv_pmos w=2u l=10u
XMR8S3 rs8c idac rs8b vdd sg13_lv_pmos w=2u l=10u
XMR8S4 ra8 idac rs8c vdd sg13_lv_pmos w=2u l=10u
XMR8C idac idac ra8 vdd sg13_lv_pmos w=4u l=1u
* reference copy 9: as copy 1
XMR9S1 rs9a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMR9S2 rs9b idac rs9a vdd sg13_lv_pmos w=2u l=10u
XMR9S3 rs9c idac rs9b vdd sg13_lv_pmos w=2u l=10u
XMR9S4 ra9 idac rs9c vdd sg13_lv_pmos w=2u l=10u
XMR9C idac idac ra9 vdd sg13_lv_pmos w=4u l=1u
* reference copy 10: as copy 1
XMR10S1 rs10a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMR10S2 rs10b idac rs10a vdd sg13_lv_pmos w=2u l=10u
XMR10S3 rs10c idac rs10b vdd sg13_lv_pmos w=2u l=10u
XMR10S4 ra10 idac rs10c vdd sg13_lv_pmos w=2u l=10u
XMR10C idac idac ra10 vdd sg13_lv_pmos w=4u l=1u
* ---- units 1..15 ----
* unit 1: source stack, 4 x 2 um / 10 um in series (80 um2 for sigma(unit) < 1 %, 2 um against the width term)
XMU1S1 us1a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU1S2 us1b idac us1a vdd sg13_lv_pmos w=2u l=10u
XMU1S3 us1c idac us1b vdd sg13_lv_pmos w=2u l=10u
XMU1S4 ua1 idac us1c vdd sg13_lv_pmos w=2u l=10u
* unit 1: cascode 4 um / 1 um on idac (80x the source's W/L: weak inversion, holds the source at about 0.11 V VSD)
XMU1C uc1 idac ua1 vdd sg13_lv_pmos w=4u l=1u
* unit 1: output switch (gate tk inverted) and dump switch (gate tk), 0.3 um / 0.5 um: least leakage, 2 nA needs no width
XMU1O iout tb1 uc1 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU1D dump t1 uc1 vdd sg13_lv_pmos w=0.3u l=0.5u
* unit 1: inverter tk -> tbk for the output switch, minimum width, L = 0.13 um (this kit's NMOS leaks least at minimum L)
XMU1IP tb1 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU1IN tb1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u
* unit 2: as unit 1
XMU2S1 us2a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU2S2 us2b idac us2a vdd sg13_lv_pmos w=2u l=10u
XMU2S3 us2c idac us2b vdd sg13_lv_pmos w=2u l=10u
XMU2S4 ua2 idac us2c vdd sg13_lv_pmos w=2u l=10u
XMU2C uc2 idac ua2 vdd sg13_lv_pmos w=4u l=1u
XMU2O iout tb2 uc2 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU2D dump t2 uc2 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU2IP tb2 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU2IN tb2 t2 vss vss sg13_lv_nmos w=0.15u l=0.13u
* unit 3: as unit 1
XMU3S1 us3a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU3S2 us3b idac us3a vdd sg13_lv_pmos w=2u l=10u
XMU3S3 us3c idac us3b vdd sg13_lv_pmos w=2u l=10u
XMU3S4 ua3 idac us3c vdd sg13_lv_pmos w=2u l=10u
XMU3C uc3 idac ua3 vdd sg13_lv_pmos w=4u l=1u
XMU3O iout tb3 uc3 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU3D dump t3 uc3 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU3IP tb3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU3IN tb3 t3 vss vss sg13_lv_nmos w=0.15u l=0.13u
* unit 4: as unit 1
XMU4S1 us4a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU4S2 us4b idac us4a vdd sg13_lv_pmos w=2u l=10u
XMU4S3 us4c idac us4b vdd sg13_lv_pmos w=2u l=10u
XMU4S4 ua4 idac us4c vdd sg13_lv_pmos w=2u l=10u
XMU4C uc4 idac ua4 vdd sg13_lv_pmos w=4u l=1u
XMU4O iout tb4 uc4 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU4D dump t4 uc4 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU4IP tb4 t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU4IN tb4 t4 vss vss sg13_lv_nmos w=0.15u l=0.13u
* unit 5: as unit 1
XMU5S1 us5a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU5S2 us5b idac us5a vdd sg13_lv_pmos w=2u l=10u
XMU5S3 us5c idac us5b vdd sg13_lv_pmos w=2u l=10u
XMU5S4 ua5 idac us5c vdd sg13_lv_pmos w=2u l=10u
XMU5C uc5 idac ua5 vdd sg13_lv_pmos w=4u l=1u
XMU5O iout tb5 uc5 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU5D dump t5 uc5 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU5IP tb5 t5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU5IN tb5 t5 vss vss sg13_lv_nmos w=0.15u l=0.13u
* unit 6: as unit 1
XMU6S1 us6a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU6S2 us6b idac us6a vdd sg13_lv_pmos w=2u l=10u
XMU6S3 us6c idac us6b vdd sg13_lv_pmos w=2u l=10u
XMU6S4 ua6 idac us6c vdd sg13_lv_pmos w=2u l=10u
XMU6C uc6 idac ua6 vdd sg13_lv_pmos w=4u l=1u
XMU6O iout tb6 uc6 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU6D dump t6 uc6 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU6IP tb6 t6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU6IN tb6 t6 vss vss sg13_lv_nmos w=0.15u l=0.13u
* unit 7: as unit 1
XMU7S1 us7a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU7S2 us7b idac us7a vdd sg13_lv_pmos w=2u l=10u
XMU7S3 us7c idac us7b vdd sg13_lv_pmos w=2u l=10u
XMU7S4 ua7 idac us7c vdd sg13_lv_pmos w=2u l=10u
XMU7C uc7 idac ua7 vdd sg13_lv_pmos w=4u l=1u
XMU7O iout tb7 uc7 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU7D dump t7 uc7 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU7IP tb7 t7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU7IN tb7 t7 vss vss sg13_lv_nmos w=0.15u l=0.13u
* unit 8: as unit 1
XMU8S1 us8a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU8S2 us8b idac us8a vdd sg13_lv_pmos w=2u l=10u
XMU8S3 us8c idac us8b vdd sg13_lv_pmos w=2u l=10u
XMU8S4 ua8 idac us8c vdd sg13_lv_pmos w=2u l=10u
XMU8C uc8 idac ua8 vdd sg13_lv_pmos w=4u l=1u
XMU8O iout tb8 uc8 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU8D dump t8 uc8 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU8IP tb8 t8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU8IN tb8 t8 vss vss sg13_lv_nmos w=0.15u l=0.13u
* unit 9: as unit 1
XMU9S1 us9a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU9S2 us9b idac us9a vdd sg13_lv_pmos w=2u l=10u
XMU9S3 us9c idac us9b vdd sg13_lv_pmos w=2u l=10u
XMU9S4 ua9 idac us9c vdd sg13_lv_pmos w=2u l=10u
XMU9C uc9 idac ua9 vdd sg13_lv_pmos w=4u l=1u
XMU9O iout tb9 uc9 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU9D dump t9 uc9 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU9IP tb9 t9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU9IN tb9 t9 vss vss sg13_lv_nmos w=0.15u l=0.13u
* unit 10: as unit 1
XMU10S1 us10a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU10S2 us10b idac us10a vdd sg13_lv_pmos w=2u l=10u
XMU10S3 us10c idac us10b vdd sg13_lv_pmos w=2u l=10u
XMU10S4 ua10 idac us10c vdd sg13_lv_pmos w=2u l=10u
XMU10C uc10 idac ua10 vdd sg13_lv_pmos w=4u l=1u
XMU10O iout tb10 uc10 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU10D dump t10 uc10 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU10IP tb10 t10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU10IN tb10 t10 vss vss sg13_lv_nmos w=0.15u l=0.13u
* unit 11: as unit 1
XMU11S1 us11a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU11S2 us11b idac us11a vdd sg13_lv_pmos w=2u l=10u
XMU11S3 us11c idac us11b vdd sg13_lv_pmos w=2u l=10u
XMU11S4 ua11 idac us11c vdd sg13_lv_pmos w=2u l=10u
XMU11C uc11 idac ua11 vdd sg13_lv_pmos w=4u l=1u
XMU11O iout tb11 uc11 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU11D dump t11 uc11 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU11IP tb11 t11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU11IN tb11 t11 vss vss sg13_lv_nmos w=0.15u l=0.13u
* unit 12: as unit 1
XMU12S1 us12a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU12S2 us12b idac us12a vdd sg13_lv_pmos w=2u l=10u
XMU12S3 us12c idac us12b vdd sg13_lv_pmos w=2u l=10u
XMU12S4 ua12 idac us12c vdd sg13_lv_pmos w=2u l=10u
XMU12C uc12 idac ua12 vdd sg13_lv_pmos w=4u l=1u
XMU12O iout tb12 uc12 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU12D dump t12 uc12 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU12IP tb12 t12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU12IN tb12 t12 vss vss sg13_lv_nmos w=0.15u l=0.13u
* unit 13: as unit 1
XMU13S1 us13a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU13S2 us13b idac us13a vdd sg13_lv_pmos w=2u l=10u
XMU13S3 us13c idac us13b vdd sg13_lv_pmos w=2u l=10u
XMU13S4 ua13 idac us13c vdd sg13_lv_pmos w=2u l=10u
XMU13C uc13 idac ua13 vdd sg13_lv_pmos w=4u l=1u
XMU13O iout tb13 uc13 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU13D dump t13 uc13 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU13IP tb13 t13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU13IN tb13 t13 vss vss sg13_lv_nmos w=0.15u l=0.13u
* unit 14: as unit 1
XMU14S1 us14a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU14S2 us14b idac us14a vdd sg13_lv_pmos w=2u l=10u
XMU14S3 us14c idac us14b vdd sg13_lv_pmos w=2u l=10u
XMU14S4 ua14 idac us14c vdd sg13_lv_pmos w=2u l=10u
XMU14C uc14 idac ua14 vdd sg13_lv_pmos w=4u l=1u
XMU14O iout tb14 uc14 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU14D dump t14 uc14 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU14IP tb14 t14 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU14IN tb14 t14 vss vss sg13_lv_nmos w=0.15u l=0.13u
* unit 15: as unit 1
XMU15S1 us15a idac vdd vdd sg13_lv_pmos w=2u l=10u
XMU15S2 us15b idac us15a vdd sg13_lv_pmos w=2u l=10u
XMU15S3 us15c idac us15b vdd sg13_lv_pmos w=2u l=10u
XMU15S4 ua15 idac us15c vdd sg13_lv_pmos w=2u l=10u
XMU15C uc15 idac ua15 vdd sg13_lv_pmos w=4u l=1u
XMU15O iout tb15 uc15 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU15D dump t15 uc15 vdd sg13_lv_pmos w=0.3u l=0.5u
XMU15IP tb15 t15 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMU15IN tb15 t15 vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends hamic_dac
