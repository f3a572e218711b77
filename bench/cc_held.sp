* CC-mode set-up shared by the inl and leak decks (included, not a deck of its own).
* The channel in CC mode after its settle window (S_WE, S_CC, S_REF, S_COL on; S_RX, S_RY open), with
* the working electrode held at the bath level, 0.20 V, by Vwe: the DAC's output current is the current
* into Vwe. ref is at the bath; mea carries only its pad. The deck supplies the code source Vcd and the
* reset enable Vrst (en_rst: S_RX and S_RY).
.include bench/fixtures.sp
.include spice/hamic_afe.spice
Vdd  vdd 0 {vdd}
Xen  en_mea en_we en_cc en_ref en_tst en_col rst_held en_hld fx_enables we=1 cc=1 ref=1 col=1
Vwe  we bath 0
Xdut vdd bath mea we bath col code en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld fx_channel
