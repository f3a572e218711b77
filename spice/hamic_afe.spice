* hamic_afe: the HAMIC recording channel, the level above the leaf cells (architecture, "Block diagram").
*
* Capacitively coupled amplifier: Cs = 200 pF from each input, Cf = 10 pF in feedback, gain Cs/Cf = 20
* (26 dB). The pseudo-resistors across Cf (x to out) and from y to vref set the DC and the high-pass corner;
* S_RX and S_RY short them during a reset (settle) window after each mode change (design review R3).
* Eleven switches route the inputs and hold them: MEA (mea to inn, ref to inp), CC (we to inn, iout
* to we, ref to inp), TEST (DAC through we into the on-chip 100 kOhm at inn; inp to vss).
* The cells here are the leaves (spice/hamic_*.spice); this file only wires them and adds the wire loads
* that a leaf loses when it is drawn: 20 fF on x and y, 50 fF on the other routed signal nets.
*
* hamic_afe_open is the channel with its loop open at the OTA's output: oo is the OTA's output pin and
* out the net it drives (Cf, the feedback pseudo-resistor, S_RX, S_COL). Only the loop bench uses it, to
* insert its probe; hamic_afe below ties oo to out and is the channel every other bench and level uses.

.subckt hamic_afe_open vdd vss iref vref mea we ref col oo out
+ en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
* bias: iref into its NMOS diode, whose gate line is the OTA's vbn; gates for the OTA; about 20 nA sunk
* from the DAC's reference; vbpr, the gate line of the pseudo-resistors' 7.5 nA follower sinks
Xbias iref vbp vbnc vbpc idac vbpr vdd vss hamic_bias
* amplifier: inp = y (reference side), inn = x (feedback side); its sinks' gates (vbn) on the iref diode
Xota  y x oo vdd vss vbp iref vbnc vbpc hamic_ota
Xcaps inn x out inp y vref hamic_caps
Xprx  x out vbpr vdd vss hamic_pr
Xpry  y vref vbpr vdd vss hamic_pr
* starting guess for the operating point (design log, item 72): the pseudo-resistors' inner sources m1
* to m3 lie a few tens of mV above vref (the input pair's gate current through the chain). ngspice takes
* a .nodeset only on nodes defined before it, so the line stands here, after both instances, and names
* the nets m1 to m3 that hamic_pr's schematic and its drawn cell share. x, y and out get none: with x
* and y set near vref, Newton converged in one mismatch sample at ff_hot to a second DC solution (x and
* y 0.76 V, out 0.06 V, the pair's tail collapsed); without them it finds the channel's normal one
.nodeset v(xprx.m1)=0.53 v(xprx.m2)=0.525 v(xprx.m3)=0.52 v(xpry.m1)=0.53 v(xpry.m2)=0.525 v(xpry.m3)=0.52
* reset switches (en_rst): close across the pseudo-resistors during the settle window; the low-leakage
* gate, since they sit on the TOhm-class nodes x and y
Xsrx  x out en_rst vdd vss hamic_tg_lk
Xsry  y vref en_rst vdd vss hamic_tg_lk
* hold switches (en_hld): in IDLE and in every dead time they tie inn and inp to the bath level, so that
* Cs brings no charge to an electrode or cell at a make (second design review, R11): S_HN and S_HP tie
* inn and inp to ref, and S_HW ties inn to we as well. On ref alone, the reference electrode's 1 GOhm
* turned the holds' and the off switches' gate currents into 10 mV above the bath at ff_hot, which the
* CC make put on we (docs/design-log.md, items 43 and 76). A cell's seal takes we, and with S_HW ref and
* inn, to the bath through 1 MOhm; with no cell on we, the holds keep inn at ref, as they did before.
* The price: S_HW joins ref to we in every dead time, so whatever ref has drifted to over a long
* recording (S_REF's gate current into its 1 GOhm) discharges through the cell's seal (signoff/pending,
* ref_dc_after_recording). All three are hamic_tg_lk: they carry only Cs's charge, over a 50 us hold
* that is several of their Ron x Cs at every corner (bench/modes.sp), so their leakage is what matters.
Xshn  inn ref en_hld vdd vss hamic_tg_lk
Xshw  inn we en_hld vdd vss hamic_tg_lk
Xshp  inp ref en_hld vdd vss hamic_tg_lk
* input routing (second design review, R10 to R12): hamic_tgt, an NMOS T-switch whose middle node is
* tied to a quiet level while off, for S_MEA (tie ref, the bath: 0.15 um NMOS, the kit's minimum, the
* least gate current into the electrode, Ron x Cs above 51 kHz); hamic_tgt_lk, the same devices, for
* S_TR and S_TREF (tie vref: off, the inner NMOS has its gate 0.2 V below its source instead of leaking
* 141 pA to vss at ff_hot);
* hamic_tgs for S_REF and S_WE (0.15 um NMOS: the least gate current into ref, design review R23);
* hamic_tgk for S_CC (minimum gate with a keeper that holds
* iout at we while off, so that the CC make brings no charge from iout onto we)
Xsmea mea inn en_mea ref vdd vss hamic_tgt
Xswe  we inn en_we vdd vss hamic_tgs
Xscc  iout we en_cc vdd vss hamic_tgk
Xsref ref inp en_ref vdd vss hamic_tgs
Xstr  inn rt en_tst vref vdd vss hamic_tgt_lk
Xstrf inp vss en_tst vref vdd vss hamic_tgt_lk
Xrt   rt vss vss hamic_rtest
* output to the column line
Xscol out col en_col vdd vss hamic_tg
* current-clamp DAC: unit k to iout when tk = 1, to dump (vss) when tk = 0
Xdac  t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 iout vss idac vdd vss hamic_dac
* estimated routing (removed per leaf once it is drawn and extracted). x and y are hamic_caps' top
* plates: their strips and buses are drawn in its array (layout/hamic_layout.py) and extracted with it
* (about 0.3 pF each to the substrate), so their 20 fF estimates are gone. inn and inp keep theirs: that
* is the routing from the array's bottom-plate buses to the input switches, not drawn yet. The switches
* (hamic_tg, hamic_tg_lk) and the OTA (hamic_ota) are drawn and extracted as well, but none of the
* loads below lies inside one: each is routing between leaves (inn, inp, oo, iout, rt), which stays
* until the level above is drawn. Cw_oo is the wire from the OTA's out pin to Cf, S_RX, S_COL and the
* feedback pseudo-resistor; the drawn OTA carries only its own 4.5 fF on out.
Cw_inn inn  vss 50f
Cw_inp inp  vss 50f
Cw_oo  oo   vss 50f
Cw_io  iout vss 50f
Cw_rt  rt   vss 50f
.ends hamic_afe_open

.subckt hamic_afe vdd vss iref vref mea we ref col
+ en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
Xch vdd vss iref vref mea we ref col out out
+ en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 hamic_afe_open
.ends hamic_afe
