# HAMIC review table

The findings of the plan's design reviews, the run or test that shows each one handled, and its figure
now. The cases came from the project's issues (design reviews of the plan, of the built channel and of
its range); each was checked against the files and runs it names. Figures of R1 to R17 are from the
whole sign-off run `signoff run signoff/hamic.toml` at commit e636143 (the same values as at c5ff4cd), at
tt unless a corner is named, with hamic_caps, the switches, hamic_ota and hamic_pr drawn and extracted,
at the three corners that the lock then had; "20 samples" is the row's mismatch run at that corner.
Figures of R18 to R25 name their own run.

## First review (R1 to R8)

| # | finding | run or test | figure now | state |
|---|---|---|---|---|
| R1 | flicker cannot fit with Cs = 5 pF | gmid/ tables (flicker S_vg x WL column); noise bench split by block | pair 768 um2 a side; noise 5.07 / 4.79 / 6.29 uVrms at tt / ss_cold / ff_hot | met at all three corners; Cs is 200 pF (design log, item 2) |
| R2 | thermal and pseudo-resistor noise lines too low | noise bench split by block (`signoff sim signoff/hamic.toml noise --corner ff_hot`) | the split printed by the noise post at each corner | met at all three corners; the largest line at ff_hot is the pair's gate-current shot noise, which the plan did not have |
| R3 | mode changes saturate the channel | modes bench: gain in each mode after the window, recovery | MEA 25.92 to 25.99, CC 26.07 to 26.14, TEST 25.88 to 25.94 dB over the three corners; recovery 0 ms at every corner | met at all three corners |
| R4 | DC current into x and y | op bench: x, y, out against vref, the pair's gate current, over 20 samples at each corner | 60 of 60 samples within 100 mV: x 48 to 61 / 22 to 29 / 62 to 94 mV and out within 10 / 11 / 25 mV at tt / ss_cold / ff_hot | met; the plan's 0.3 pA budget is replaced by a pseudo-resistor that carries tens of pA (items 2, 40) |
| R5 | the working-electrode fixture broke CC | bench/fixtures.sp (seal 1 MOhm); modes bench CC currents | codes 1, 2, 15: 2.01 to 2.07, 4.00 to 4.04, 29.58 to 29.99 nA over the corners | met at all three corners |
| R6 | iout floats in the dead time | the sequencer's cycle bench (make seq: code 0 a cycle before the break and whenever en_rst is on, over the twelve mode changes); the cosim bench, the RTL driving the channel (`signoff sim signoff/hamic.toml cosim --corner tt`); modes bench kick at the CC make; S_CC's keeper holds iout at we while off | seq_failures 0; cosim: code in reset 0, kick at the CC make 0.042 mV, at the MEA make 0.016 mV; modes kick see R11 | met (the cosim at tt) |
| R7 | step-ratio budget left out mismatch | step bench over 20 samples at each corner (row step_ratio_mismatch) | 14.81 to 15.21 / 14.86 to 15.31 / 14.83 to 15.17 at tt / ss_cold / ff_hot | met |
| R8 | a cascoded tail leaves no headroom | op bench: tail VSD over VDSsat, 20 samples at each corner | 60 of 60 samples positive: 236 to 252 / 90 to 99 / 393 to 431 mV at tt / ss_cold / ff_hot | met |

## Second review of the plan: its two cases

| # | finding | run or row that shows it | figure now | state |
|---|---|---|---|---|
| C1 | CC applied its stimulus while the amplifier was shorted: the plan applied the code a cycle after the make, inside the 5 ms window in which S_RX and S_RY short the pseudo-resistors, so the cell's response was over before recording began | rtl/hamic_seq.sv holds the code at 0 whenever en_rst is on (its cycle bench, row seq_failures); bench/modes.sp applies codes 1, 2 and 15 after the window; rows modes_cc_step1 and modes_cc_step2 ask for the output's response at codes 1 and 2 | seq_failures 0; cc_step1 and cc_step2 in the README's table | met |
| C2 | the input's DC shift was budgeted only at ff_hot, for 0.3 pA of gate current | op rows op_x, op_y, op_out (at most 100 mV) at every corner and over 20 samples; the pair tunnels 17 to 48 pA net at any size that meets the noise row (design log, item 2), so the pseudo-resistor is a chain of follower-held halves that carries it (spice/hamic_pr.spice; items 14, 24, 40) | see R4 and R20 | met at the three corners of e636143; the range is R20 |

## Second review, after the channel stood at typical (R9 to R17)

| # | finding | run or row that shows it | figure now | state |
|---|---|---|---|---|
| R9 | operating points the simulator does not find | op rows over 20 samples at each corner: measure/dc.py and measure/op_bench.py print nothing for a run that fell back, so a fallback is a missing value and a failed row (tests test_dc_guard_*); the chain pseudo-resistor (item 40); itl1 = 1000 (item 44); the pseudo-resistors' inner sources as a .nodeset in hamic_afe, itl2 = 1000 and nodedamping (item 72) | 60 of 60 op samples and 60 of 60 ac samples converge on the project's draw, on the drawn cells with hamic_pr's extraction; 180 of 180 op samples over seeds 0, 1 and 2 (`signoff sim signoff/hamic.toml op --corner C --samples 20 --seed N`) | met |
| R10 | the input switches drive DC into the electrodes | electrode bench rows el_i_* (at most 100 pA at every corner, 20 pA at tt) | mea 3.02 / 0.28 / 31.5 pA, ref 1.58 / 0.15 / 17.2 pA (MEA mode), we 4.38 / 0.60 / 43.4 pA, ref 1.83 / 0.17 / 19.7 pA (CC mode), tt / ss_cold / ff_hot | met at all three corners (items 35, 36) |
| R11 | Cs dumps charge into the cell at the CC make | hold switches on en_hld: S_HN and S_HP (inn and inp to ref), S_HW (inn to we); row modes_kick_cc (at most 5 mV) | 0.13 / 0.04 / 0.14 mV at tt / ss_cold / ff_hot; membrane 0.26 / 0.25 / 0.26 mV | met at all three corners (items 39, 43, 53, 76) |
| R12 | the leakage bench hides the off MEA switch | leak and inl benches with the MEA electrode 0.1 V from we; T-switch S_MEA; modes_icc1 within 0.1 LSB | dac_leak 43.4 pA at ff_hot; dac_inl at most 0.031 LSB over 20 samples; modes_icc1 2.01 to 2.07 nA | met (item 37) |
| R13 | the 200 pF input divides the electrode's signal | electrode bench: gain and noise referred to a source behind the 1 nF and a 200 pF electrode | behind 1 nF: 24.39 / 24.24 / 24.51 dB, 5.25 / 4.92 / 6.63 uVrms; behind 200 pF: 19.92 / 19.50 / 20.34 dB, 6.14 / 5.56 / 8.65 uVrms at tt / ss_cold / ff_hot | stated (no row), in the datasheet; behind 200 pF at ff_hot the noise passes 8 uVrms (the limit is the channel's, AC-grounded at its pin) |
| R14 | CC recording clips above a few codes | modes row modes_rec_cc15: return after the code-15 step | 16.3 / 7.7 / 23.7 ms at tt / ss_cold / ff_hot | met; the CC recording range is the specification's 1 to 4 mV (codes 1 and 2) (items 28, 42) |
| R15 | pseudo-resistor devices longer than the models' range | spice/hamic_pr.spice: every device at most 10 um | 10 um at most | met (item 40) |
| R16 | f_hp and the pseudo-resistor's limit have no mismatch margin | f_hp_mismatch over 20 samples at each corner; pr bench prints each half's load I/If | f_hp 6.84 / 6.03 / 5.60 Hz nominal at tt / ss_cold / ff_hot; 2.8 to 7.8 Hz over the 60 samples; loads at most 0.63 (pr bench, `signoff run signoff/hamic_pr.toml`) | met (items 40, 75) |
| R17 | the OTA's output floor at ss_cold | op_sink_margin over 20 samples at each corner | 22.7 mV at least over the 60 samples (at ff_hot) | met (item 25) |

## Third review: the range between the corners (R18 to R25)

Figures from the bench runs of `signoff run signoff/hamic.toml` at 43c0ace (five corners, the range
rows at vdd 1.08 and 1.32 V and 0, 35 and 70 C at each corner's process) that had finished when the
run was stopped unfinished (its report was not written), unless a run is named. Runs whose operating
point fell back print no figure and count as misses.

| # | finding | run or row that shows it | figure now | state |
|---|---|---|---|---|
| R18 | f_hp fails at slow and hot | rows f_hp and f_hp_mismatch at ss_hot, f_hp_range | at 43c0ace f_hp at ss_hot 12.70 Hz; in the whole run at f9617e6 (hamic_pr retuned, design log item 86) f_hp 4.09 to 7.58 Hz at the five corners, f_hp_mismatch 0.46 to 8.35 Hz over 100 samples | met (f_hp, f_hp_mismatch); f_hp_range waits on R21's point at ff, 35 C, 1.32 V; the cell's own pr_r reads 1.71 GOhm at ff_hot (signoff/pending) |
| R19 | the output cascode's room vanishes at slow and hot | op_sink_margin over 20 samples at each corner, op_sink_margin_range | output cascode 5.6 mV at dfdbaf8; in the whole run at f9617e6 the least sink margin over 20 samples is 19.8 mV or more at every corner but one ff_cold sample (-79.4 mV, where out has left its room: R20) | fixed at the cause (vbnc's replica of the sinks' own segments, design log, item 81); the range row waits on R21's point |
| R20 | x leaves its room at fast and cold | op_x over 20 samples at ff_cold, op_x_range | in the whole run at f9617e6 x at ff_cold 75.0 to 96.3 mV over 20 samples (was up to 125.0), but out 166 and 198 mV in two samples where x nears the chain's cold limit | open (signoff/pending: op_out, op_sink_margin) |
| R21 | an operating point not found inside the range | op and ac at every range point; measure/op_bench.py and measure/dc.py print nothing for a fallback | the false point through the vbn filter resistor (modes at tt, ss at 1.32 V, 70 C) removed with the resistor (design log, item 85); in the whole run at f9617e6 every sample and 28 of 30 range points converge; ff, 35 C, 1.32 V falls back in the op and ac decks | open: Newton fails at that point even from the fallback's end values (design log, item 86) |
| R22 | CMRR not designed | cmrr and psrr benches: rows cmrr_50hz, cmrr_1khz (20 samples at each corner), psrr_50hz, psrr_1khz | CMRR at 1 kHz before / after the OTA's Cc 61.5 / 71.2 dB at tt (`signoff sim signoff/hamic.toml cmrr --corner tt --samples 0` at b297be1 and 6a0d52b); the rows' figures in the README's table | the OTA's term fixed (Cc, design log item 82); the input switches' Ron (1 kHz) and the pseudo-resistors' d (50 Hz) left, in signoff/pending |
| R23 | ref after a long recording is estimated, not simulated | hold bench, row hold_we_step | we_step 6.83 / 8.80 / 2.39 / 7.13 / 5.05 mV at tt / ss_cold / ss_hot / ff_cold / ff_hot in the whole run at f9617e6 (at most 5; 4.90 to 9.75 mV at 43c0ace) | simulated; open (signoff/pending): the fix needs a hold enable of its own for S_HW (design log, item 78) |
| R24 | five corners cost 5/3 of the run | the whole run's time; step bench 5.1 ms; `make drawn` side by side | the whole run at f9617e6 on a clean clone took 82 minutes on 8 cores (spec 71, faults 11) | open (signoff/pending, signoff_time): the operating point's gmin stepping is most of every run (design log, items 80 and 86) |
| R25 | added corners that the rows never reach | every corners list at five, every leaf configuration at five, model/params_CORNER.txt at five, the range rows | report.json lists every row at the five corners and each range point | met |
