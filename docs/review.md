# HAMIC review table

The findings of the plan's first design review (R1 to R8), the run or test that shows each one
handled, and its figure now. Figures are from `signoff run signoff/hamic.toml` of session 1 (tt, unless
a corner is named); "hand run" is a scratch ngspice deck on the kit's models. The second review's
cases are in `doc/design_review.rst`.

| # | finding | run or test | figure now | state |
|---|---|---|---|---|
| R1 | flicker cannot fit with Cs = 5 pF | gmid/ tables (flicker S_vg x WL column); noise bench split by block | pair 768 um2 a side; noise 5.53 uVrms at tt, OTA flicker 3.6 of it | met at tt; Cs is now 200 pF (design log, item 2) |
| R2 | thermal and pseudo-resistor noise lines too low | noise bench split by block | tt: OTA flicker 3.56, pseudo-resistors 2.80, OTA gate current 2.35, OTA thermal 2.08 uVrms | met at tt; ss_cold and ff_hot pending |
| R3 | mode changes saturate the channel | modes bench: gain in each mode after the window, recovery | MEA 25.86, CC 26.05, TEST 25.89 dB; recovery 0 ms at tt (4.5 ms at ff_hot) | met at tt |
| R4 | DC current into x and y | op bench: x, y, out against vref, the pair's gate current | gate current 29 pA a side at tt (plan: 0.3 pA); x and y 80 mV over vref at tt, 304 mV at ss_cold | open: the plan's budget is below the kit's tunnelling (design log, item 2); corners pending |
| R5 | the working-electrode fixture broke CC | bench/fixtures.sp (seal 1 MOhm); modes bench CC currents | codes 1, 2, 15: 2.04, 4.04, 29.93 nA at tt (1.57, 3.54, 29.15 at ff_hot; 2.02, 4.02, 30.03 at ss_cold) | met at all three corners (session 2: idac trimmed, design log item 11) |
| R6 | iout floats in the dead time | decode bench (code 0 whenever en_rst is on); modes bench kick at the CC make | seq_failures 0; kick on we 72 mV at the make, inside the reset window | decode met; state machine pending |
| R7 | step-ratio budget left out mismatch | step bench over 20 mismatch samples at tt (row step_ratio_mismatch) | 14.84 to 15.20 (sigma 0.10: sigma(unit) about 0.7 %) | met (session 2); session 1's spread was the bench's start, not the DAC (design log item 10) |
| R8 | a cascoded tail leaves no headroom | op bench: tail VSD over VDSsat | 217 mV at tt, 774 mV at ff_hot | met where the channel is at its operating point |
