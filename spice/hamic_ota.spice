* hamic_ota: single-ended folded-cascode OTA of the HAMIC channel (first cut).
* Ports: inp (non-inverting, node y), inn (inverting, node x, the feedback side), out, vdd, vss,
*        vbp (tail gate), vbn (sink gates), vbnc (NMOS cascode gates), vbpc (PMOS load cascode
*        gates), all four from hamic_bias.
* Sizes from gmid/tables/*_tt.csv by gmid/size_ota.py; the table point stands beside each device.
* - PMOS pair in weak inversion, 4 uA a side, gm/ID 29.5 at tt: 768 um2 of gate a side (flicker,
*   design review R1: S_vg*WL = 5.3e-10 V2um2/Hz at 1 Hz), drawn as 4 instances a side in the
*   order ABBAABBA (A = inn, B = inp) for a common-centroid layout. L = 2 um rather than 5: at the
*   same area the wider device sits deeper in weak inversion and carries less gate tunnelling
*   current (about ID*L for the channel part). Its n-well is on its source t.
*   Keep each finger <= 10 um wide: the kit's PSP model puts |Vth| 0.2 V higher at one 150 um finger.
* - One uncascoded PMOS tail, 8 uA, gm/ID 25: VSDsat 0.10 V at ss_cold keeps the input ceiling at
*   vref + 0.12 (design review R8).
* - NMOS folding sinks in strong inversion (gm/ID 10 at tt), 3 x 10 um in series: low gm/ID and
*   large area keep their thermal and flicker lines under the pair's (noise budget, R2).
* - NMOS cascodes (L = 10 um for output resistance, gm/ID about 16 for a low VDSsat) and a PMOS
*   low-voltage cascode mirror load, 1.5 uA a branch; the mirror devices are 2 x 10 um long (flicker,
*   output resistance).
* Noise reasoning after "A 16-Channel CMOS Reconfigurable Recording Unit ..." section 2.3.1: pair in
* weak inversion, current sources in strong inversion, noise gain (Cs+Cf+Cin)/Cs; sizes are new.
* Supply: tail 8 uA + 2 x 1.5 uA = 11 uA (10.8 uA simulated at tt).
* - Common-mode feedforward Cc, t to f1 (design review R22). In the channel a common mode on both
*   inputs moves x and y together (0.95 of it), and Cf, from x to out, draws jw Cf x from out, while
*   y's Cf goes to vref: the OTA must sink that current, with x - y = jw Cf x / gm (5.3e-4 of the
*   common mode at 1 kHz, 61.5 dB of CMRR at tt, rising 20 dB a decade). The tail node t follows the
*   inputs' common mode (0.946 of it) and stays still for a differential signal; Cc from t into the
*   mirror branch's folding node f1 takes jw Cc t out of that branch's cascode, and the mirror repeats
*   it at out against the current through Cf. Cc = Cf: two of hamic_caps' own 5 pF cap_cmim units, so
*   that the two track over the MIM's corners; bottom plate (its parasitic) on the low-impedance t.
*   f1 and not the mirror's input d1: d1 follows vdd, and Cc from t to d1 took jw Cc vdd into the
*   mirror (PSRR at 1 kHz 74.7 -> 63.1 dB at ss_cold); f1 sits below vbnc, away from vdd.
.subckt hamic_ota inp inn out vdd vss vbp vbn vbnc vbpc
* tail: pmos_tt L=1 gm/ID=25: ID/W=7.6e-8 A/um, VDSsat=0.11 V -> 105 um; 120 um = 32 x 3.75 um fingers (1:32 of the bias diode)
XMT t vbp vdd vdd sg13_lv_pmos w=120u l=1u ng=32
* pair, A = inn (drain f2, output branch), B = inp (drain f1, mirror branch); each 96 x 2 um, ng=16 (6 um fingers)
* pmos_tt L=2 at ID/W=1.05e-8 A/um: gm/ID=29.5, VDSsat=0.10 V, S_vg*WL=5.3e-10 V2um2/Hz, gamma=1.18; a side W=384 um
XM1A f2 inn t t sg13_lv_pmos w=96u l=2u ng=16
XM2A f1 inp t t sg13_lv_pmos w=96u l=2u ng=16
XM2B f1 inp t t sg13_lv_pmos w=96u l=2u ng=16
XM1B f2 inn t t sg13_lv_pmos w=96u l=2u ng=16
XM1C f2 inn t t sg13_lv_pmos w=96u l=2u ng=16
XM2C f1 inp t t sg13_lv_pmos w=96u l=2u ng=16
XM2D f1 inp t t sg13_lv_pmos w=96u l=2u ng=16
XM1D f2 inn t t sg13_lv_pmos w=96u l=2u ng=16
* folding sinks, 5.5 uA: nmos_tt L=10 gm/ID=10: ID/W=5.7e-7 A/um (one segment) -> 28.8 um for 3 in series;
* 30.25 um = 22 x 1.375 um fingers (1:11 of the iref diode, same finger); 3 x 10 um in series, 908 um2 (flicker)
XMN1A f1 vbn s1a vss sg13_lv_nmos w=30.25u l=10u ng=22
XMN1B s1a vbn s1b vss sg13_lv_nmos w=30.25u l=10u ng=22
XMN1C s1b vbn vss vss sg13_lv_nmos w=30.25u l=10u ng=22
XMN2A f2 vbn s2a vss sg13_lv_nmos w=30.25u l=10u ng=22
XMN2B s2a vbn s2b vss sg13_lv_nmos w=30.25u l=10u ng=22
XMN2C s2b vbn vss vss sg13_lv_nmos w=30.25u l=10u ng=22
* NMOS cascodes, 1.5 uA: W/L 4x the gm/ID-10 size (2.6 um / 10 um), so gm/ID about 16 and VDSsat about
* 0.13 V: the cascode's saturation margin sets the output floor at ss_cold (design review R17; design
* log, item 25); the cascode's noise does not reach the output, so its gm/ID is free
XMC1 d1 vbnc f1 vss sg13_lv_nmos w=10.4u l=10u
XMC2 out vbnc f2 vss sg13_lv_nmos w=10.4u l=10u
* PMOS load cascodes, 1.5 uA: pmos_tt L=2 gm/ID=10: ID/W=6.8e-7 A/um, VDSsat=0.19 V -> 2.2 um; 2.4 um (6:1 of the bias replica)
XMP3 d1 vbpc p1 vdd sg13_lv_pmos w=2.4u l=2u
XMP4 out vbpc p2 vdd sg13_lv_pmos w=2.4u l=2u
* PMOS load mirror, 1.5 uA, gates on the mirror branch's cascode drain d1 (low-voltage cascode mirror):
* 23 um (4 fingers) x 2 x 10 um in series (460 um2), twice the gm/ID-7.5 width: its VSG sets d1 = vdd - VSG,
* and the 80 mV that the wider device gives back is the mirror-side cascode's room at ss_cold (R17); the
* load's input-referred flicker goes as gm^2/area and stays about where the 11.5 um device had it
XMP1A p1 d1 q1 vdd sg13_lv_pmos w=23u l=10u ng=4
XMP1B q1 d1 vdd vdd sg13_lv_pmos w=23u l=10u ng=4
XMP2A p2 d1 q2 vdd sg13_lv_pmos w=23u l=10u ng=4
XMP2B q2 d1 vdd vdd sg13_lv_pmos w=23u l=10u ng=4
* common-mode feedforward, t to f1 (top plate, PLUS, on f1): 2 x 5.000 pF at cap_typ, hamic_caps' unit
XCC1 f1 t cap_cmim w=57.68u l=57.68u
XCC2 f1 t cap_cmim w=57.68u l=57.68u
.ends hamic_ota
