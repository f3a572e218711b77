HAMIC cosim: the sequencer's RTL (d_cosim) drives the transistor channel through MEA, CC and TEST
* rtl/hamic_seq.sv, compiled by `make cosim-lib` (ngspice's vlnggen, Verilator, on
* bench/hamic_seq_cosim.v) into build/cosim/hamic_seq_cosim.so, runs on a 1 MHz d_osc clock. Its enables
* and thermometer lines reach the channel (fx_channel_t: hamic_afe with the bench references and pads)
* through dac_bridges with the fixtures' 10 ns logic edges; its register inputs (rst_n, mode_req, code,
* col_sel) are the deck's PWLs through an adc_bridge, each edge a quarter cycle away from the clock's.
* Nothing here sets an enable.
* Schedule: reset for 5 us (IDLE), then MEA asked at 20 us, CC at 5.5 ms, TEST at 11 ms; in TEST the
* code is 15, then 1 from a low half at 22.5 ms; the run ends at 29 ms, in the low half after three
* periods of each code.
* Programming (bench/hamic_seq_cosim.v): the product's, as the plan and the other benches have it:
*   dead time 52 cycles: the modes bench's, the hold switch against Cs = 200 pF (design review R11);
*   reset window 5000 cycles: the plan's 5 ms settle window;
*   TEST half period 1000 cycles: the step bench's 500 Hz toggle, three periods of each code, so the
*     high-pass droop cancels between rising and falling edges as it does there.
* The run takes about 95 s at one thread: the clock's events do not set analog time points (only the
* bridges' output edges do), so the 1 MHz clock costs little beyond the 29 ms transient itself.
* The MEA electrode, the reference electrode and the cell (working electrode) are attached; the cell is
* detached when TEST is asked for (a tester has no electrodes), as in the modes bench.
* measure/cosim.py reads the enables and the code (the sum of the t lines, a probe) back from the
* waveform and reports the TEST step ratio (as measure/steps.py), the kick at each make (as
* measure/modes.py), and the sequence as the channel saw it (dead time, sets, hold, reset at the makes).
.include bench/fixtures.sp
.include spice/hamic_afe.spice
.param treq1=20.25u treq2=5.50025m treq3=11.00025m tcode1=22.50025m ted=10n
Vdd  vdd 0 {vdd}

* ---- logic: the clock, the register inputs, the sequencer, the bridges ----
aclk 0 clk fx_clock
.model fx_clock d_osc cntl_array=[-1 1] freq_array=[1Meg 1Meg] duty_cycle=0.5 init_phase=0
* mode_req: IDLE 00, MEA 01, CC 10, TEST 11; code 15 from 10 us after the TEST request (in its dead
* time), 1 from tcode1
Vrstn rstn_a 0 pwl(0 0 5.25u 0 {5.25u+ted} {vdd})
Vm1   m1_a   0 pwl(0 0 {treq2} 0 {treq2+ted} {vdd})
Vm0   m0_a   0 pwl(0 0 {treq1} 0 {treq1+ted} {vdd} {treq2} {vdd} {treq2+ted} 0 {treq3} 0 {treq3+ted} {vdd})
Vc3   c3_a   0 pwl(0 0 {treq3+10u} 0 {treq3+10u+ted} {vdd} {tcode1} {vdd} {tcode1+ted} 0)
Vc2   c2_a   0 pwl(0 0 {treq3+10u} 0 {treq3+10u+ted} {vdd} {tcode1} {vdd} {tcode1+ted} 0)
Vc1   c1_a   0 pwl(0 0 {treq3+10u} 0 {treq3+10u+ted} {vdd} {tcode1} {vdd} {tcode1+ted} 0)
Vc0   c0_a   0 pwl(0 0 {treq3+10u} 0 {treq3+10u+ted} {vdd})
Vcol  csel_a 0 {vdd}
aadc [rstn_a m1_a m0_a c3_a c2_a c1_a c0_a csel_a] [rstn m1 m0 c3 c2 c1 c0 csel] fx_adc
.model fx_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
aseq [clk rstn m1 m0 c3 c2 c1 c0 csel]
+    [d_mea d_we d_cc d_ref d_tst d_col d_rstb d_hldb
+     d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] fx_seq
.model fx_seq d_cosim simulation="$ROOT/build/cosim/hamic_seq_cosim.so"
* en_rst and en_hld leave the wrapper inverted (on in IDLE, at the operating point)
arst d_rstb d_rst fx_inv
ahld d_hldb d_hld fx_inv
.model fx_inv d_inverter
adac [d_mea d_we d_cc d_ref d_tst d_col d_rst d_hld
+     d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15]
+    [en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld
+     t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15] fx_dac
.model fx_dac dac_bridge out_low=0 out_high={vdd} t_rise={ted} t_fall={ted}
* probe: the applied code as a number (not a driver)
Bcode code 0 v=(v(t1)+v(t2)+v(t3)+v(t4)+v(t5)+v(t6)+v(t7)+v(t8)+v(t9)+v(t10)+v(t11)+v(t12)+v(t13)
+                +v(t14)+v(t15))/{vdd}

* ---- the channel and its electrodes ----
Xme  mea bath fx_mea_electrode
Sfx  we wefx fxon 0 fx_switch
Vfx  fxon 0 pwl(0 1 {treq3} 1 {treq3+ted} 0)
.model fx_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
Xwe  wefx bath cell fx_we_cell
Xre  ref bath fx_ref_electrode
Xdut vdd bath mea we ref col en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld
+    t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fx_channel_t
.save v(code) v(en_rst) v(en_hld) v(en_mea) v(en_we) v(en_cc) v(en_ref) v(en_tst) v(col) v(mea) v(we)
+     v(cell) v(xdut.xafe.out) v(xdut.vref)
.control
set wr_singlescale
set wr_vecnames
tran 1u 29m 0 5u
wrdata cosim.dat v(code) v(en_rst) v(en_hld) v(en_mea) v(en_we) v(en_cc) v(en_ref) v(en_tst) v(col) v(mea) v(we) v(cell) v(xdut.xafe.out) v(xdut.vref)
.endc
.end
