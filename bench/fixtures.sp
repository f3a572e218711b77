* HAMIC bench fixtures, shared by the decks in bench/ (architecture, "Bench fixtures").
* These are the bench's models of what lies outside the IP: electrodes, the cell, pads, the column load,
* the bench references and ideal logic. They are ideal elements on purpose and never enter hamic_afe.
* Nodes: bath is the culture bath (0.20 V, the electrodes' DC level); pads load the IP's pins.

* MEA electrode: 10 kOhm spreading resistance in series with the double layer, 1 nF parallel 10 GOhm,
* from the bath to the pad.
.subckt fx_mea_electrode pad bath
Rs   pad  n1   10k
Cdl  n1   bath 1n
Rct  n1   bath 10G
.ends fx_mea_electrode

* Reference (bath) electrode: large and low impedance: 1 kOhm, 100 nF parallel 1 GOhm.
.subckt fx_ref_electrode pad bath
Rs   pad  n1   1k
Cdl  n1   bath 100n
Rct  n1   bath 1G
.ends fx_ref_electrode

* Working electrode on a cell (design review R5): seal 1 MOhm from the pad to the bath, access 10 MOhm
* from the pad into the cell, membrane 100 MOhm parallel 20 pF from the cell to the bath. One 2 nA DAC
* unit gives about 2 mV at the pad: 1 MOhm || 110 MOhm = 0.99 MOhm at DC.
.subckt fx_we_cell pad bath cell
Rseal pad  bath 1Meg
Racc  pad  cell 10Meg
Rm    cell bath 100Meg
Cm    cell bath 20p
.ends fx_we_cell


* Bench references: bath 0.20 V, vref 0.50 V, iref 500 nA pushed from vdd into the IP's iref diode,
* and the column line's 5 pF.
.subckt fx_refs vdd bath vref iref col
Vbath bath 0 0.2
Vvref vref 0 0.5
Iiref vdd  iref 500n
Ccol  col  0 5p
.ends fx_refs

* Ideal thermometer decoder for the t lines: code is a voltage equal to the code number (0 to 15).
* t_k = vdd when code >= k, with a smooth threshold at k - 0.5 (a tanh, 0.2 of a code wide: at the
* integer codes t_k is within 0.01 % of its rail). A threshold five times steeper turned the code's edges
* into t edges of tens of picoseconds and stopped 2 of 20 mismatch samples of the step bench with
* "timestep too small" (design log). The project's own decoder is rtl/hamic_seq.sv, proved separately by
* its Verilator bench.
.subckt fx_thermo code t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
B1  t1  0 v = {vdd}*0.5*(1+tanh((v(code)-0.5)*10))
B2  t2  0 v = {vdd}*0.5*(1+tanh((v(code)-1.5)*10))
B3  t3  0 v = {vdd}*0.5*(1+tanh((v(code)-2.5)*10))
B4  t4  0 v = {vdd}*0.5*(1+tanh((v(code)-3.5)*10))
B5  t5  0 v = {vdd}*0.5*(1+tanh((v(code)-4.5)*10))
B6  t6  0 v = {vdd}*0.5*(1+tanh((v(code)-5.5)*10))
B7  t7  0 v = {vdd}*0.5*(1+tanh((v(code)-6.5)*10))
B8  t8  0 v = {vdd}*0.5*(1+tanh((v(code)-7.5)*10))
B9  t9  0 v = {vdd}*0.5*(1+tanh((v(code)-8.5)*10))
B10 t10 0 v = {vdd}*0.5*(1+tanh((v(code)-9.5)*10))
B11 t11 0 v = {vdd}*0.5*(1+tanh((v(code)-10.5)*10))
B12 t12 0 v = {vdd}*0.5*(1+tanh((v(code)-11.5)*10))
B13 t13 0 v = {vdd}*0.5*(1+tanh((v(code)-12.5)*10))
B14 t14 0 v = {vdd}*0.5*(1+tanh((v(code)-13.5)*10))
B15 t15 0 v = {vdd}*0.5*(1+tanh((v(code)-14.5)*10))
.ends fx_thermo

* Switch enables held at one mode (0 or vdd each): instantiate with the ones that are on set to 1, e.g.
* Xen en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld fx_enables mea=1 ref=1 col=1
.subckt fx_enables en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld mea=0 we=0 cc=0 ref=0 tst=0 col=0 rst=0
+ hld=0
Vmea en_mea 0 {vdd*mea}
Vwe  en_we  0 {vdd*we}
Vcc  en_cc  0 {vdd*cc}
Vref en_ref 0 {vdd*ref}
Vtst en_tst 0 {vdd*tst}
Vcol en_col 0 {vdd*col}
Vrst en_rst 0 {vdd*rst}
Vhld en_hld 0 {vdd*hld}
.ends fx_enables

* The channel as every closed-loop deck sees it: hamic_afe with the bench references, the 0.5 pF pads on
* mea, we and ref, the 5 pF column load and the ideal decoder from a code voltage. The deck supplies vdd,
* the enables, the code, and what it attaches to mea, we and ref (electrodes, sources or nothing).
* Inner nets are probed as v(xdut.xafe.xch.NET), e.g. v(xdut.xafe.xch.x).
.subckt fx_channel vdd bath mea we ref col code en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld
Xrefs vdd bath vref iref col fx_refs
Xth   code t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fx_thermo
Cpm   mea 0 0.5p
Cpw   we  0 0.5p
Cpr   ref 0 0.5p
Xafe  vdd 0 iref vref mea we ref col en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld
+     t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 hamic_afe
.ends fx_channel

* The channel as fx_channel, with its DAC's thermometer lines driven from outside (the cosim bench's
* logic) in place of the ideal decoder.
.subckt fx_channel_t vdd bath mea we ref col en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
Xrefs vdd bath vref iref col fx_refs
Cpm   mea 0 0.5p
Cpw   we  0 0.5p
Cpr   ref 0 0.5p
Xafe  vdd 0 iref vref mea we ref col en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld
+     t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 hamic_afe
.ends fx_channel_t
