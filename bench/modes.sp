HAMIC modes: IDLE, MEA, CC and TEST in sequence through the mode-change sequence, driven by the enables
* Sequence (architecture, "Modes"), clock 1 us: code to 0 a cycle before the break; at the break all mode
* switches open and S_RX, S_RY close; a cycle later the hold switches (en_hld) tie inn to ref and we,
* and inp to ref, and a cycle before the make they open again; then the new set closes (the make); S_RX,
* S_RY open after the 5 ms settle window. In IDLE the hold switches are on. The dead time is 52 cycles:
* the hold switch works against Cs = 200 pF, and 50 us is several of its time constants at every corner,
* so inn starts each mode at the bath level (design review R11). In CC the code applies only after S_RX
* and S_RY have opened (a code applied inside the window is never recorded), and later code changes never
* close them.
* CC then steps the code 1, 2, 15 and back to 0, and stays in CC for 50 ms after the code-15 step ends:
* code 15 is out of the recording range (out clips, and the feedback pseudo-resistor carries its current
* limit onto x while it does), and out returns with the high-pass time constant (design review R14).
* measure/modes.py reads the enables and the code back from the waveform and reports: the gain in each
* mode after the window (MEA and CC: a 1 kHz, 500 uV sine in series with the electrode, lock-in over whole
* periods; TEST: output step over inn step for code 0 / 15 toggles); the CC current into the cell fixture
* at codes 1, 2 and 15; the output step at codes 1 and 2; the kick on we and on the membrane at the CC
* make; the time for out to return within 10 mV of vref after S_RX opens, and after the code-15 step.
* The MEA electrode and the cell fixture are attached through the sines; in TEST the bench detaches the
* cell fixture at the break (a tester has no electrodes).
.include bench/fixtures.sp
.include spice/hamic_afe.spice
.param tclk=1u ted=10n tset=5m
.param tdead={52*tclk}
.param tb1=0.1m   tm1={tb1+tdead} to1={tm1+tset}
.param tb2=10m    tm2={tb2+tdead} to2={tm2+tset}
.param tb3=79.001m tm3={tb3+tdead} to3={tm3+tset}
Vdd  vdd 0 {vdd}
* enables: en_col stays on; each PWL is 0 / vdd with 10 ns edges
Vrst en_rst 0 pwl(0 {vdd} {to1} {vdd} {to1+ted} 0 {tb2} 0 {tb2+ted} {vdd} {to2} {vdd} {to2+ted} 0
+                 {tb3} 0 {tb3+ted} {vdd} {to3} {vdd} {to3+ted} 0)
* hold: on in IDLE until a cycle before the first make, then from a cycle after each break to a cycle before
* its make
Vhld en_hld 0 pwl(0 {vdd} {tm1-tclk} {vdd} {tm1-tclk+ted} 0
+                 {tb2+tclk} 0 {tb2+tclk+ted} {vdd} {tm2-tclk} {vdd} {tm2-tclk+ted} 0
+                 {tb3+tclk} 0 {tb3+tclk+ted} {vdd} {tm3-tclk} {vdd} {tm3-tclk+ted} 0)
Vmea en_mea 0 pwl(0 0 {tm1} 0 {tm1+ted} {vdd} {tb2} {vdd} {tb2+ted} 0)
Vref en_ref 0 pwl(0 0 {tm1} 0 {tm1+ted} {vdd} {tb2} {vdd} {tb2+ted} 0 {tm2} 0 {tm2+ted} {vdd}
+                 {tb3} {vdd} {tb3+ted} 0)
Vwe  en_we  0 pwl(0 0 {tm2} 0 {tm2+ted} {vdd} {tb3} {vdd} {tb3+ted} 0 {tm3} 0 {tm3+ted} {vdd})
Vcc  en_cc  0 pwl(0 0 {tm2} 0 {tm2+ted} {vdd} {tb3} {vdd} {tb3+ted} 0 {tm3} 0 {tm3+ted} {vdd})
Vtst en_tst 0 pwl(0 0 {tm3} 0 {tm3+ted} {vdd})
Vcol en_col 0 {vdd}
* code: CC steps 1, 2, 15 (3 ms each) after the window, then 0 for the 50 ms before the TEST break;
* TEST toggles 0 / 15 at 500 Hz after its window
Vcd  code 0 pwl(0 0 20m 0 {20m+ted} 1 23m 1 {23m+ted} 2 26m 2 {26m+ted} 15 29m 15 {29m+ted} 0
+               85.5m 0 {85.5m+ted} 15 86.5m 15 {86.5m+ted} 0 87.5m 0 {87.5m+ted} 15 88.5m 15 {88.5m+ted} 0)
* electrodes, each through its 1 kHz test sine
Vsm  mea mefx dc 0 sin(0 500u 1k)
Xme  mefx bath fx_mea_electrode
Vsw  we wesw dc 0 sin(0 500u 1k)
Sfx  wesw wefx fxon 0 fx_switch
Vfx  fxon 0 pwl(0 1 {tb3} 1 {tb3+ted} 0)
.model fx_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
Xwe  wefx bath cell fx_we_cell
Xre  ref bath fx_ref_electrode
Xdut vdd bath mea we ref col code en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld fx_channel
.save v(code) v(en_rst) v(en_mea) v(en_cc) v(en_tst) v(col) v(mea) v(we) i(Vsw)
+     v(xdut.xafe.out) v(xdut.xafe.xch.inn) v(xdut.vref) v(cell)
.control
set wr_singlescale
set wr_vecnames
tran 1u 89.5m 0 5u
wrdata modes.dat v(code) v(en_rst) v(en_mea) v(en_cc) v(en_tst) v(col) v(mea) v(we) i(Vsw) v(xdut.xafe.out) v(xdut.xafe.xch.inn) v(xdut.vref) v(cell)
.endc
.end
