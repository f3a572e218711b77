HAMIC loop: closed-loop phase margin, MEA mode, loop opened at the OTA output by double injection
* hamic_afe_open is the channel with the OTA's output (oo) apart from the net it drives (out). The probe
* is Vi (out to oo, in series) and Ii (into out). Two AC runs: voltage injection, then current injection;
* measure/loop.py combines them (Middlebrook's double injection, as in Tian's method) into the loop gain
* and its phase margin. Same set-up as the ac bench: mea and ref at the bath, 5 pF on col.
.include bench/fixtures.sp
.include spice/hamic_afe.spice
Vdd   vdd 0 {vdd}
Xrefs vdd bath vref iref col fx_refs
Xen   en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld fx_enables mea=1 ref=1 col=1
Vcd   code 0 0
Xth   code t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fx_thermo
Cpm   bath 0 0.5p
Xwe   we bath cell fx_we_cell
Cpw   we 0 0.5p
Vi    out oo dc 0 ac 1
Ii    0 out dc 0 ac 0
Xafe  vdd 0 iref vref bath we bath col oo out en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld
+     t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 hamic_afe_open
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1 100Meg
wrdata loop_v.dat v(oo) v(out)
alter Vi acmag = 0
alter Ii acmag = 1
ac dec 40 1 100Meg
wrdata loop_i.dat i(Vi)
.endc
.end
