HAMIC hold: the break, the holds and the CC make after a long MEA recording (design review R23)
* A recording of minutes leaves the reference electrode's double layer charged: in MEA mode the on S_REF
* (and the other switches on ref and inp) tunnel a few pA into ref, which the fixture's 1 GOhm turns into
* millivolts above the bath (100 nF x 1 GOhm = 100 s). The deck starts from that state: its operating
* point is the channel in MEA mode with the electrodes attached (every capacitor open: the state that
* any recording longer than the double layer's time constants reaches). Then, clock 1 us, as the
* sequencer changes MEA to CC (rtl/hamic_seq.sv; architecture, "Modes"): the break at tb (S_MEA and S_REF
* open, S_RX and S_RY close), the holds (en_hld) from a cycle after the break to a cycle before the make,
* 52 cycles of dead time as in the modes bench, and the CC make at tm (S_WE, S_CC, S_REF close), code 0.
* The cell fixture is on we throughout; no test sine, so that what moves we is the channel.
* measure/hold.py prints, only if the operating point was found without ngspice's transient fallback:
*   ref_dc_mv   ref - bath just before the break (the double layer's charge the recording left)
*   we_step_mv  largest |we - we before the break| from the break to 100 us after the make, we as its
*               mean over 1 us (the switching spikes of a few ns left out, as the modes bench's kick)
*   cell_step_mv largest |membrane - membrane before the break| over the same window and 2 ms on
.include bench/fixtures.sp
.include spice/hamic_afe.spice
.param tclk=1u ted=10n tb=0.2m
.param tm={tb+52*tclk}
Vdd  vdd 0 {vdd}
Vrst en_rst 0 pwl(0 0 {tb} 0 {tb+ted} {vdd})
Vhld en_hld 0 pwl(0 0 {tb+tclk} 0 {tb+tclk+ted} {vdd} {tm-tclk} {vdd} {tm-tclk+ted} 0)
Vmea en_mea 0 pwl(0 {vdd} {tb} {vdd} {tb+ted} 0)
Vref en_ref 0 pwl(0 {vdd} {tb} {vdd} {tb+ted} 0 {tm} 0 {tm+ted} {vdd})
Vwe  en_we  0 pwl(0 0 {tm} 0 {tm+ted} {vdd})
Vcc  en_cc  0 pwl(0 0 {tm} 0 {tm+ted} {vdd})
Vtst en_tst 0 0
Vcol en_col 0 {vdd}
Vcd  code 0 0
Xme  mea bath fx_mea_electrode
Xwe  we bath cell fx_we_cell
Xre  ref bath fx_ref_electrode
Xdut vdd bath mea we ref col code en_mea en_we en_cc en_ref en_tst en_col en_rst en_hld fx_channel
.save v(en_rst) v(en_hld) v(en_cc) v(we) v(ref) v(bath) v(cell)
.control
set wr_singlescale
set wr_vecnames
* the make at 0.252 ms; 2.15 ms after it
tran 0.1u 2.4m 0 1u
wrdata hold.dat v(en_rst) v(en_hld) v(en_cc) v(we) v(ref) v(bath) v(cell)
.endc
.end
