* MEA-mode set-up shared by the noise, ac and power decks (included, not a deck of its own).
* The channel in MEA mode at code 0; Vin, in series with the mea pin, is the small-signal input (AC 1)
* and the noise reference; ref is tied to the 0.20 V bath; the working electrode sits on its cell
* fixture, switched off.
.include bench/fixtures.sp
.include spice/hamic_afe.spice
Vdd  vdd 0 {vdd}
Xen  en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld fx_enables mea=1 ref=1 col=1
Vcd  code 0 0
Vin  mea bath dc 0 ac 1
Xwe  we bath cell fx_we_cell
Xdut vdd bath mea we bath col code en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld fx_channel
