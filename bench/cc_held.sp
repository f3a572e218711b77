* CC-mode set-up shared by the inl and leak decks (included, not a deck of its own).
* The channel in CC mode after its settle window (S_WE, S_CC, S_REF, S_COL on; S_RX, S_RY open), with
* the working electrode held at the bath level, 0.20 V, by Vwe: the DAC's output current is the current
* into Vwe. ref is at the bath. mea carries the MEA electrode fixture, whose far side sits 0.1 V below
* the bath (Vmo): an electrode at its own DC, so that the off S_MEA has 0.1 V across it (second design
* review, R12; below the bath is the harder side for a single NMOS switch, whose source is then the mea
* side).
* The deck supplies the code source Vcd and the reset enable Vrst (en_rst: S_RX and S_RY).
.include bench/fixtures.sp
.include spice/hamic_afe.spice
Vdd  vdd 0 {vdd}
Xen  en_mea en_we en_cc en_ref en_tst en_col rst_held en_hld fx_enables we=1 cc=1 ref=1 col=1
Vwe  we bath 0
Xme  mea meo fx_mea_electrode
Vmo  meo bath -0.1
Xdut vdd bath mea we bath col code en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld fx_channel
