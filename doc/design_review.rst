Second design review of the plan
================================

Cases from the second review of the plan (an issue filed by a person, by reading the plan and the
specification; nothing was simulated). Each case that held is entered here in short, with the run
that showed it and what was done. The first review's findings R1 to R8 and the runs that show them
fixed are in ``docs/review.md``.

Case 1: CC applied its stimulus while the amplifier was shorted
----------------------------------------------------------------

Held. The plan's sequence applied the code one cycle after the make, inside the 5 ms window in which
S_RX and S_RY short the feedback pseudo-resistors; the cell's response (about 2 mV at we, 20 pF by
100 MOhm || 11 MOhm, 0.2 ms) was over before recording began, and the release was hidden the same way.

Fixed in the decode logic and the modes bench:

* ``rtl/hamic_seq.sv`` forces the code to 0 whenever en_rst is on, so in CC the code applies only
  after S_RX and S_RY have opened; later code changes in CC do not close them. Its Verilator bench
  checks this for every mode, code and settle state (row ``seq_failures``).
* ``bench/modes.sp`` applies codes 1, 2 and 15 only after the window, and the rows
  ``modes_cc_step1`` and ``modes_cc_step2`` ask for the output response at codes 1 and 2:
  36.1 and 34.0 mV at tt (signoff run, session 2; the inverting channel's col falls; 29.9 mV for code 2
  at ff_hot, listed in ``signoff/pending``).
* The mode-change state machine itself (break, dead time, make, settle timer) is not built yet; the
  rule is written into the module's description and the sequencer stands in ``signoff/pending``.

Case 2: the input's DC shift was budgeted only at ff_hot
---------------------------------------------------------

Held, and worse than the case says. The plan's unbiased pseudo-resistor measured 6.5 TOhm at tt and
240 TOhm at ss_cold (hand runs of hamic_pr alone), and the input pair's gate current is not 0.3 pA but
17 to 48 pA net (design log, item 2), so x and y would move by volts. What was done:

* the op bench prints x, y and out against vref and the pair's gate current at every corner (rows
  ``op_x``, ``op_y``, ``op_out``, limit 100 mV: the gate current through the pseudo-resistance must
  stay under the OTA's 0.10 V of input common-mode room at all three corners);
* the budget was checked before any resizing of the pair: no pair that meets the noise row tunnels
  less (design log, item 2), so the pseudo-resistor has to carry tens of pA;
* a pseudo-resistor biased from a fixed, vref-referred replica cannot do it either: a fixed gate lets
  the element's current limit rise exponentially with its own node, which caps r near n UT / I, about
  1 GOhm (design log, item 14). Each stage's gate is instead held one VGS below its own middle node by
  an NMOS source follower with a 7.5 nA sink from a new bias line, so its current limit stays put when
  cold; two such stages in series, with opposite trends over the corners, bound it at every corner
  (``spice/hamic_pr.spice``);
* result (signoff run, session 2): x and y 35 / 72 / 45 mV above vref at ss_cold / tt / ff_hot, out
  within 7.4 mV, f_hp 6.2 / 3.8 / 9.0 Hz; the binding rows hold at all three corners;
* under mismatch the element first let out run to the OTA's floor (6 of 20 samples at tt over 100 mV:
  it worked at its current limit, and the limit of its small devices spread by 20 to 30 %). Larger
  composite devices with both stages below their limit bring row ``op_out_mismatch`` to 0.9 to
  22.7 mV over the 20 samples; still open and listed (``pr_mismatch_margin``): on a second draw
  some operating points do not converge and one sample reaches 98.8 mV (design log, item 24).
