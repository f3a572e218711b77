HAMIC cmrr: common-mode rejection, MEA mode, one source on the mea and ref pins together, 5 pF on col
* The channel in MEA mode at code 0 (the ac bench's set-up, bench/mea_pin.sp), both input pins driven,
* no electrodes, the fixtures' equal 0.5 pF pads on both. Vcm drives the node cm from the bath; ref hangs
* on cm through the 0 V meter Vr, mea on cm through Vd. Two AC runs on one operating point:
* - cmrr_dm.dat: Vd AC 1 (mea alone moves): the differential gain from the pins, as the ac bench reads it;
* - cmrr_cm.dat: Vcm AC 1 (both pins move together): the channel's common-mode gain.
* Each writes v(col) and the currents into the two pins; the common-mode run also writes inn and inp,
* the capacitors' side of the input switches (S_MEA, S_REF), whose difference is the switches' share. measure/cmrr.py prints cmrr_50hz_db and
* cmrr_1khz_db (differential gain over common-mode gain), only if the operating point was found without
* ngspice's transient fallback.
* The bath's common mode reaches the pins through the fixtures' electrodes (1 nF MEA, 100 nF reference),
* whose imbalance converts part of it into a differential signal: a figure of the set-up, not of the
* channel, printed apart for the datasheet (cmrr_el_50hz_db, cmrr_el_1khz_db). Two copies of the fixture
* electrodes, outside the channel, hang from cm to the bath through the meters Vzm and Vzr, so that the
* common-mode run gives each electrode's impedance; measure/cmrr.py solves the channel's two pins (their
* admittances and gains from the two runs) behind those impedances. The network is linear in both runs,
* so this is the response of the channel with the electrodes on its pins, on the same operating point
* (with the electrodes in the deck the pins' DC would rest on their GOhm).
.include bench/fixtures.sp
.include spice/hamic_afe.spice
Vdd  vdd 0 {vdd}
Xen  en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld fx_enables mea=1 ref=1 col=1
Vcd  code 0 0
Vcm  cm bath dc 0 ac 0
Vd   mea cm dc 0 ac 1
Vr   ref cm 0
Xmz  cm zm fx_mea_electrode
Vzm  zm bath 0
Xrz  cm zr fx_ref_electrode
Vzr  zr bath 0
Xwe  we bath cell fx_we_cell
Xdut vdd bath mea we ref col code en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld fx_channel
.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 100k
wrdata cmrr_dm.dat v(col) i(Vd) i(Vr)
alter Vd acmag = 0
alter Vcm acmag = 1
ac dec 20 10 100k
wrdata cmrr_cm.dat v(col) i(Vd) i(Vr) i(Vzm) i(Vzr) v(xdut.xafe.xch.inn) v(xdut.xafe.xch.inp)
.endc
.end
