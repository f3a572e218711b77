# HAMIC review table

The findings of the plan's first design review (R1 to R8), the run or test that shows each one
handled, and its figure now. Figures are from the last `signoff run signoff/hamic.toml` of session 2 (the CI run
after the composite-device pseudo-resistor; tt, unless a corner is named); "hand run" is a scratch ngspice deck on the kit's models. The second review's
cases are in `doc/design_review.rst`.

| # | finding | run or test | figure now | state |
|---|---|---|---|---|
| R1 | flicker cannot fit with Cs = 5 pF | gmid/ tables (flicker S_vg x WL column); noise bench split by block | pair 768 um2 a side; noise 4.99 / 4.41 / 6.69 uVrms at tt / ss_cold / ff_hot, OTA flicker 3.53 / 3.46 / 3.80 of it | met at all three corners; Cs is 200 pF (design log, item 2) |
| R2 | thermal and pseudo-resistor noise lines too low | noise bench split by block | ff_hot: OTA gate current 4.49, OTA flicker 3.80, OTA thermal 2.46, pseudo-resistors 1.93 uVrms (total 6.69) | met at all three corners; the largest line at ff_hot is one the plan did not have (gate-current shot noise) |
| R3 | mode changes saturate the channel | modes bench: gain in each mode after the window, recovery | MEA 25.87 / 25.60 / 13.9 dB, CC 26.06 / 26.04 / 26.21, TEST 25.90 / 25.89 / 25.81; recovery 0 / 0 / 4.5 ms | met at tt and ss_cold; MEA at ff_hot open (the MEA switch's gate current, design log item 21) |
| R4 | DC current into x and y | op bench: x, y, out against vref, the pair's gate current; op_out over 20 mismatch samples | gate current 30 / 17 / 24 pA a side at the operating point (plan: 0.3 pA); x and y 72 / 35 / 45 mV over vref; out within 7.4 mV; over 20 mismatch samples at tt out 0.9 to 22.7 mV | met with the follower-biased pseudo-resistor; its margin on a second mismatch draw is open (design log item 24) |
| R5 | the working-electrode fixture broke CC | bench/fixtures.sp (seal 1 MOhm); modes bench CC currents | codes 1, 2, 15: 2.04, 4.04, 30.04 nA at tt (2.02, 4.01, 30.01 at ss_cold; 1.60, 3.58, 29.12 at ff_hot) | met at all three corners (idac trimmed, design log item 11) |
| R6 | iout floats in the dead time | decode bench (code 0 whenever en_rst is on); modes bench kick at the CC make | seq_failures 0; kick on we 72 / 97 / 124 mV at the make (tt / ss_cold / ff_hot), inside the reset window | decode met; the sequencer's state machine is not built (pending) |
| R7 | step-ratio budget left out mismatch | step bench over 20 mismatch samples at tt (row step_ratio_mismatch) | 14.78 to 15.10 | met; session 1's spread was the bench's start, not the DAC (design log item 10) |
| R8 | a cascoded tail leaves no headroom | op bench: tail VSD over VDSsat | 225 / 84 / 445 mV | met at all three corners |
