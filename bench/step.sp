HAMIC step: TEST-mode output step ratio, code 15 to code 1, whole channel on transistors, transient
* TEST mode (S_WE, S_CC, S_TR, S_TREF and S_COL on; S_RX, S_RY open): the DAC drives the on-chip 100 kOhm
* at inn, 200 uV a unit. No electrodes: mea, we and ref carry only their pads. TEST is entered as the
* mode-change sequence does: S_RX and S_RY closed (en_rst) for the first 0.6 ms, so x, y and out start
* at their DC whatever the operating point left (without it, one mismatch sample started with out 0.38 V
* above vref and drifted through every window), then the t lines toggle 0 / 15 and then 0 / 1 at
* 1 kHz, two periods each, from 1 ms: each half period of 0.5 ms is a hundred of the step's settling
* time constants (f_lp above 20 kHz), and the high-pass droop (f_hp below 10 Hz) cancels between the
* rising and falling edges; 5.1 ms in all, against 13 ms at 500 Hz and three periods (design review
* R24; the two decks' ratios at tt in the design log, item 80).
* measure/steps.py takes each step as the mean after minus the mean before each edge, in settled windows,
* and the ratio of the mean steps.
.include bench/fixtures.sp
.include spice/hamic_afe.spice
Vdd  vdd 0 {vdd}
Xen  en_mea en_we en_cc en_ref en_tst en_col rst_held en_hld fx_enables we=1 cc=1 tst=1 col=1
Vrst en_rst 0 pwl(0 {vdd} 0.6m {vdd} 0.60001m 0)
Vcd  code 0 pwl(
+ 0.00000m 0 1.00000m 0 1.00001m 15 1.50000m 15
+ 1.50001m 0 2.00000m 0 2.00001m 15 2.50000m 15 2.50001m 0 3.00000m 0
+ 3.00001m 1 3.50000m 1 3.50001m 0 4.00000m 0 4.00001m 1 4.50000m 1
+ 4.50001m 0 5.00000m 0 )
Xdut vdd bath mea we ref col code en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld fx_channel
.save v(code) v(col)
.control
set wr_singlescale
set wr_vecnames
tran 2u 5.1m 0 5u
wrdata step.dat v(code) v(col)
.endc
.end
