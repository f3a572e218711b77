// hamic: behavioural model of the HAMIC recording channel (spice/hamic_afe.spice), with its pins.
//
// The channel as its equations (architecture.md, "Block diagram"): a capacitively coupled amplifier,
// gain Cs/Cf, whose OTA is a transconductor gm1 into the output node, with the pseudo-resistors'
// small-signal r across Cf (x to out) and from y to vref; the switches as conductances driven by the
// enables; the 4-bit thermometer DAC; the test resistor. Internal nodes carry the poles:
//   high-pass  f_hp = 1 / (2 pi r_x Cf)                    (x, the virtual ground, held by the loop)
//   low-pass   f_lp = gm beta / (2 pi C_L),  beta = Cf / (Cs + Cf + Cin),  gm = gm1 k_b T0 / T
//              C_L: the column's 5 pF through S_COL, the wire on out, Cf in series with Cs + Cin;
//              and the pole of S_MEA's Ron against Cs, 1 / (2 pi Ron Cs)
//   midband    H = -Cs / (Cf + (Cs + Cf + Cin) / A0),  A0 = gm1 / go
// Noise, as it reaches the channel's nodes (laws in temperature T about the table's tnom = T0):
//   OTA voltage noise in series with x:  S_v(f) = svw (T/T0)^2 / k_b + svf (T/T0) / f
//       svw, svf: the white and flicker drain noise of the pair, folding sinks and load mirror over
//       gm1^2 (model/params.py). White: 4 k T gamma / gm, the pair's gm = I_D / (n U_T) in weak
//       inversion at a current that iref sets: T^2, and 1 / I_D. Flicker: the number-fluctuation law,
//       S_vg proportional to k T N_t / (W L Cox^2): T, no bias term
//   the pair's gate current out of its gates into x and y: DC igx, igy, and shot noise 2 q igs with
//       igs the gross tunnelling current (each component's magnitude: PSP's gate noise). Direct
//       tunnelling through the 1.97 nm oxide is set by the oxide's voltages, which vref and the bias
//       fix: the model gives it no term in T or vdd
//   each pseudo-resistor: white and flicker noise current across it, sprw + sprf / f, and its r, as the
//       cell shows them at the current it carries (the halves' law r = sum of U_T / (If -+ I) leaves out
//       the followers' gain and the current their gates shed: docs/design-log.md, "Model")
//   each switch and the test resistor: thermal, 4 k T g
// Bias: the OTA's and the DAC's currents are copies of iref (hamic_bias): k_b = I(iref) / 500 nA scales
// gm1, the DAC unit and the supply current; the iref pin is a linear diode, at viref0 at 500 nA.
// Supply: vdd is the switches' gate drive, so each on conductance goes as vdd^e (e from its cell at
// vdd -+ 10 %), and the logic threshold of the enables and t lines (vdd / 2) and the DAC's compliance;
// the noise terms do not read it (the bias comes from iref through cascoded mirrors).
// The model bench (measure/model_bench.py) checks the model at each corner's own temperature and supply,
// where every law above is 1; at tt it was also run at 1.08 and 1.32 V and at 0 C (design log, item 65).
// r carries no law: f_hp off the table's point is the table's.
// Continuous-time only (OpenVAF): smooth tanh thresholds, no events or delays.
// Parameters: model/params_<corner>.txt (make model-params), one table a corner; the defaults below are
// placeholders of the right order, and every one is set by the table.

`include "disciplines.vams"
`include "constants.vams"

module hamic(vdd, vss, iref, vref, mea, we, ref, col,
             en_mea, en_we, en_cc, en_ref, en_tst, en_col, en_rst, en_hld,
             t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14, t15);
inout vdd, vss, iref, vref, mea, we, ref, col;
inout en_mea, en_we, en_cc, en_ref, en_tst, en_col, en_rst, en_hld;
inout t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14, t15;
electrical vdd, vss, iref, vref, mea, we, ref, col;
electrical en_mea, en_we, en_cc, en_ref, en_tst, en_col, en_rst, en_hld;
electrical t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14, t15;
// inn, inp: the Cs bottom plates; x, y: the OTA's inputs; out: its output; iout: the DAC's output;
// rt: the test resistor's top; vn: the OTA's input noise voltage (1 S to ground, noise current into it)
electrical inn, inp, x, y, out, iout, rt, vn;

// corner point of the table
parameter real tnom = 300.15 from (0:inf);     // K
parameter real vdd0 = 1.2 from (0:inf);        // V
parameter real viref0 = 0.5 from (0:inf);      // V at the bench's 500 nA
parameter real iref0 = 500e-9 from (0:inf);    // A, the bench reference current
// OTA
parameter real gm1 = 118e-6 from (0:inf);      // S, the input pair's gm a side
parameter real a0 = 6000 from (1:inf);         // open-loop gain of the folded cascode, order 76 dB
parameter real itail = 8e-6 from (0:inf);      // A: the output current saturates at the tail current
parameter real svw = 1e-16 from [0:inf);       // V2/Hz, white input noise
parameter real svf = 1e-12 from [0:inf);       // V2/Hz at 1 Hz, flicker input noise (EF = 1)
parameter real cin = 3e-12 from [0:inf);       // F, input capacitance a side
parameter real igx = 30e-12;                   // A, the pair's net gate current out of its gates into x
parameter real igy = 30e-12;                   // A, into y
parameter real igsx = 100e-12 from [0:inf);    // A, gross tunnelling current (shot noise), side x
parameter real igsy = 100e-12 from [0:inf);    // A, side y
// feedback network
parameter real cs = 200e-12 from (0:inf);      // F
parameter real cf = 10e-12 from (0:inf);       // F
parameter real rx = 2.2e9 from (0:inf);        // Ohm, pseudo-resistor x to out
parameter real ry = 2.2e9 from (0:inf);        // Ohm, pseudo-resistor y to vref
parameter real sprwx = 0 from [0:inf);         // A2/Hz, its white noise current
parameter real sprfx = 0 from [0:inf);         // A2/Hz at 1 Hz, its flicker noise current
parameter real sprwy = 0 from [0:inf);
parameter real sprfy = 0 from [0:inf);
// switches: on and off conductances (S)
parameter real gmeaon = 1.3e-4 from (0:inf);
parameter real gmeaoff = 1e-15 from (0:inf);
parameter real gweon = 2.7e-4 from (0:inf);
parameter real gweoff = 1e-15 from (0:inf);
parameter real gccon = 2.4e-4 from (0:inf);
parameter real gccoff = 1e-15 from (0:inf);
parameter real grefon = 2.7e-4 from (0:inf);
parameter real grefoff = 1e-15 from (0:inf);
parameter real gtron = 1.2e-4 from (0:inf);
parameter real gtroff = 1e-15 from (0:inf);
parameter real gtrefon = 1.2e-4 from (0:inf);
parameter real gtrefoff = 1e-15 from (0:inf);
parameter real gcolon = 5e-4 from (0:inf);
parameter real gcoloff = 1e-15 from (0:inf);
parameter real grxon = 1.2e-4 from (0:inf);
parameter real grxoff = 1e-15 from (0:inf);
parameter real gryon = 1.2e-4 from (0:inf);
parameter real gryoff = 1e-15 from (0:inf);
parameter real ghnon = 1.2e-4 from (0:inf);
parameter real ghnoff = 1e-15 from (0:inf);
parameter real ghpon = 1.2e-4 from (0:inf);
parameter real ghpoff = 1e-15 from (0:inf);
parameter real emea = 0, ewe = 0, ecc = 0, eref = 0, etr = 0, etref = 0;   // on conductance ~ vdd^e
parameter real ecol = 0, erx = 0, ery = 0, ehn = 0, ehp = 0;
parameter real vsw = 0.05 from (0:inf);        // V, width of the enables' and t lines' threshold
// test resistor, DAC, supply
parameter real rtest = 100e3 from (0:inf);     // Ohm
parameter real iunit = 2e-9 from [0:inf);      // A, DAC unit at 500 nA of iref
parameter real ioff = 0 from [0:inf);          // A, what an off unit's steering switch leaks to iout
parameter real vdac = 0.1 from (0:inf);        // V, the unit's source and cascode room below vdd
parameter real iq = 12e-6 from [0:inf);        // A, supply current at code 0 and 500 nA of iref
// wire loads of hamic_afe
parameter real cw_inn = 50e-15 from [0:inf);
parameter real cw_inp = 50e-15 from [0:inf);
parameter real cw_oo = 50e-15 from [0:inf);
parameter real cw_io = 50e-15 from [0:inf);
parameter real cw_rt = 50e-15 from [0:inf);

real tempk, kb, half, vid, ratio, code, son, gm, gsw, supply;

// smooth switch: conductance goff .. gon as the enable crosses vdd / 2; gon goes as vdd^e (the gates'
// drive is vdd)
`define SW(a, b, en, gon, goff, e) \
    son = 0.5 * (1 + tanh((V(en, vss) - half) / vsw)); \
    gsw = goff + (gon * pow(supply, e) - goff) * son; \
    I(a, b) <+ gsw * V(a, b); \
    I(a, b) <+ white_noise(4 * `P_K * tempk * gsw, "thermal");
// one thermometer line: 1 when the line is high
`define ON(t) 0.5 * (1 + tanh((V(t, vss) - half) / vsw))

analog begin
    tempk = $temperature;
    ratio = tempk / tnom;
    half = 0.5 * V(vdd, vss);
    supply = max(V(vdd, vss) / vdd0, 0.1);

    // bias: the iref diode, and the currents it sets
    I(iref, vss) <+ iref0 / viref0 * V(iref, vss);
    kb = max(V(iref, vss) / viref0, 1e-3);

    // supply current of the OTA and the bias (code 0)
    I(vdd, vss) <+ iq * kb;

    // switches (hamic_afe): input routing, reset, hold, column
    `SW(mea, inn, en_mea, gmeaon, gmeaoff, emea)
    `SW(we, inn, en_we, gweon, gweoff, ewe)
    `SW(iout, we, en_cc, gccon, gccoff, ecc)
    `SW(ref, inp, en_ref, grefon, grefoff, eref)
    `SW(inn, rt, en_tst, gtron, gtroff, etr)
    `SW(inp, vss, en_tst, gtrefon, gtrefoff, etref)
    `SW(out, col, en_col, gcolon, gcoloff, ecol)
    `SW(x, out, en_rst, grxon, grxoff, erx)
    `SW(y, vref, en_rst, gryon, gryoff, ery)
    `SW(inn, ref, en_hld, ghnon, ghnoff, ehn)
    `SW(inn, we, en_hld, ghnon, ghnoff, ehn)   // S_HW: hamic_tg_lk at the bath level, as S_HN
    `SW(inp, ref, en_hld, ghpon, ghpoff, ehp)

    // test resistor (rhigh, thermal noise)
    I(rt, vss) <+ V(rt, vss) / rtest;
    I(rt, vss) <+ white_noise(4 * `P_K * tempk / rtest, "thermal");

    // capacitors: Cs from each input, Cf in feedback, the pair's input capacitance, wire loads
    I(inn, x) <+ ddt(cs * V(inn, x));
    I(inp, y) <+ ddt(cs * V(inp, y));
    I(x, out) <+ ddt(cf * V(x, out));
    I(y, vref) <+ ddt(cf * V(y, vref));
    I(x, vss) <+ ddt(cin * V(x, vss));
    I(y, vss) <+ ddt(cin * V(y, vss));
    I(inn, vss) <+ ddt(cw_inn * V(inn, vss));
    I(inp, vss) <+ ddt(cw_inp * V(inp, vss));
    I(out, vss) <+ ddt(cw_oo * V(out, vss));
    I(iout, vss) <+ ddt(cw_io * V(iout, vss));
    I(rt, vss) <+ ddt(cw_rt * V(rt, vss));

    // pseudo-resistors: small-signal r with their current noise
    I(x, out) <+ V(x, out) / rx;
    I(x, out) <+ white_noise(sprwx, "pr_white");
    I(x, out) <+ flicker_noise(sprfx, 1, "pr_flicker");
    I(y, vref) <+ V(y, vref) / ry;
    I(y, vref) <+ white_noise(sprwy, "pr_white");
    I(y, vref) <+ flicker_noise(sprfy, 1, "pr_flicker");

    // the input pair's gate current: DC out of the gates into x and y, and its shot noise
    I(x, vss) <+ -igx;
    I(y, vss) <+ -igy;
    I(x, vss) <+ white_noise(2 * `P_Q * igsx, "gate_shot");
    I(y, vss) <+ white_noise(2 * `P_Q * igsy, "gate_shot");

    // OTA input noise voltage on vn, in series with x
    I(vn) <+ V(vn);
    I(vn) <+ white_noise(svw * ratio * ratio / kb, "ota_white");
    I(vn) <+ flicker_noise(svf * ratio, 1, "ota_flicker");

    // OTA: gm (y - x) into out, limited at the tail current, with output conductance gm / a0
    // gm = I_D / (n U_T) in weak inversion: the bias current's share k_b, and 1 / T
    gm = gm1 * kb / ratio;
    vid = V(y, vss) - V(x, vss) - V(vn);
    I(out, vss) <+ -itail * kb * tanh(gm * vid / (itail * kb));
    I(out, vss) <+ gm / a0 * V(out, vref);

    // DAC: unit k to iout when line tk is high, 2 nA a unit as iref sets it, out of vdd; an off unit dumps
    // its current and leaks ioff through its off steering switch
    code = `ON(t1) + `ON(t2) + `ON(t3) + `ON(t4) + `ON(t5) + `ON(t6) + `ON(t7) + `ON(t8)
         + `ON(t9) + `ON(t10) + `ON(t11) + `ON(t12) + `ON(t13) + `ON(t14) + `ON(t15);
    I(vdd, iout) <+ (iunit * kb * code + ioff * (15 - code)) * tanh(max(V(vdd, iout), 0) / vdac);
end

endmodule
