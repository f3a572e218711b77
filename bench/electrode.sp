HAMIC electrode: gain and noise from behind an MEA electrode; DC current out of mea, ref and we
* The channel with ref at the bath (through the 0 V source Vra, as in the noise and ac benches) and we on
* the cell fixture. On mea, the fixture's MEA electrode
* (fx_mea_electrode, 1 nF) with the source Vsa (AC 1, the noise reference) between the bath and the
* electrode; the 200 pF variant (a small electrode) is the same electrode with its double layer altered
* to 200 pF in the deck (a capacitor: the operating points do not change).
* MEA mode at code 0 (S_MEA, S_REF, S_COL on), 1 nF electrode:
* - op: the DC current out of the mea pin (all of it flows in Lm below) and out of ref (on the 0 V source
*   Vra in series with it), printed as magnitudes in pA (i_mea_pa, i_ref_pa);
* - ac at 1 kHz: gain from the source behind the electrode to col (gain_el_db), and noise 10 Hz to
*   10 kHz referred to that source; measure/electrode.py takes the electrode's own thermal noise (its
*   10 kOhm and 10 GOhm), which is not the channel's, out of it (vn_el_uvrms);
* - the same behind the 200 pF variant (gain_el200_db, vn_el200_uvrms);
* then CC mode at code 0 (S_WE, S_CC, S_REF, S_COL on) with the 1 nF electrode on the off mea: op, the
* DC current out of we (Vwa) and ref (Vra) (i_we_pa, i_ref_cc_pa). The mode enables and the double layer
* are elements of this deck, altered between the analyses. mea is also held at the bath at DC by an
* ideal 1e9 H inductor (Lm; noiseless, 63 GOhm at 10 Hz against the 1 nF electrode's 16 MOhm), so that
* the operating points are those of the noise and ac benches: the DC currents are read with the pins at
* the bath, where the on switches' gate drive is the largest (an electrode that the current moved off the
* bath would lower it), and no operating point rests on the 10 GOhm node (with the electrodes' own DC,
* ngspice fell back to its transient start at tt or ss_cold: docs/design-log.md). A deck whose operating
* point ngspice reaches only through its transient fallback fails in the post.
.include bench/fixtures.sp
.include spice/hamic_afe.spice

Vdd  vdd 0 {vdd}
Vmea en_mea 0 {vdd}
Vwe  en_we  0 0
Vcc  en_cc  0 0
Vref en_ref 0 {vdd}
Vtst en_tst 0 0
Vcol en_col 0 {vdd}
Vrst en_rst 0 0
Vhld en_hld 0 0
Vcd  code 0 0

* DC hold of mea at the bath (open above a few mHz); at DC the pin's whole current flows in it
Lm   mea bath 1e9
Xmea mea es fx_mea_electrode
Vsa  es bath dc 0 ac 1
Vra  ref bath 0
Vwa  we wfx 0
Xwe  wfx bath cell fx_we_cell
Xdut vdd bath mea we ref col code en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld fx_channel

.option noiseinfo
.control
* Newton's iterations before gmin and source stepping (default 100): the CC-mode operating point of the
* extracted switches is reached in Newton's own iterations, and through the stepping only by the
* transient fallback (docs/design-log.md, item 52)
option itl1=1000
* MEA mode: DC currents, then gain and noise behind the 1 nF electrode and behind its 200 pF variant
op
let imea = abs(i(Lm)) * 1e12
let iref = abs(i(Vra)) * 1e12
echo "i_mea_pa = $&imea"
echo "i_ref_pa = $&iref"
let vsup = v(vdd)
set vsupply = $&vsup
ac lin 1 1k 1k
let ga = db(v(col))
echo "gain_el_db = $&ga"
set sqrnoise
noise v(col) Vsa dec 30 10 10k 1
print all > noise_el.txt
alter @c.xmea.cdl[capacitance] = 200p
ac lin 1 1k 1k
let gb = db(v(col))
echo "gain_el200_db = $&gb"
noise v(col) Vsa dec 30 10 10k 1
print all > noise_el200.txt
alter @c.xmea.cdl[capacitance] = 1n
* CC mode at code 0: DC currents
alter Vmea dc = 0
alter Vwe dc = $vsupply
alter Vcc dc = $vsupply
op
let iwe = abs(i(Vwa)) * 1e12
let irefcc = abs(i(Vra)) * 1e12
echo "i_we_pa = $&iwe"
echo "i_ref_cc_pa = $&irefcc"
let vwe_mv = (v(we) - v(bath)) * 1e3
echo "CC mode: we $&vwe_mv mV from the bath"
.endc
.end
