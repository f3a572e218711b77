// hamic_seq_tb: cycle-level bench of the sequencer hamic_seq (Verilator, --binary).
//
// Runs all twelve mode changes (every ordered pair of distinct modes, as one closed walk from IDLE) for
// each of three programmings of dead time, reset window and TEST half period, with code changes in CC
// and TEST, col_sel toggles, a request that moves during a change, and a reset in a mode. Outputs are
// sampled once a cycle, mid-cycle, and every cycle is checked against these rules:
//   sets   the mode switches form one row of the mode table or none (never two modes' sets, never part)
//   hold   en_hld never in a cycle, nor next to a cycle, with a switch on inn or inp
//          (S_MEA, S_WE, S_REF, S_TR/S_TREF); on in IDLE
//   dead   between one set opening and another closing, at least 2 cycles with every switch open, and
//          exactly the programmed dead time (floor 3) after a request from a settled mode
//   make   en_rst on at the make and in the cycle before it; on for exactly the programmed window from
//          the make; it closes only while every mode switch is open (a TEST toggle never closes it)
//   code   0 whenever en_rst is on, whenever en_cc is off, and in the cycle before a break
//   thermo t[15:1] a run of ones from t[1]; in CC it equals the programmed code; in TEST it is the
//          programmed code (latched at the start of the high half) or 0
//   toggle in TEST each half of the toggle lasts exactly the programmed half period, from a low half
//   col    en_col equals col_sel
// and each requested mode is reached, with its set, at the cycle that the sequence gives. Prints each
// failure and ends with 'seq_failures = N'; it exits 0 whatever N is (the sign-off row judges N).
module hamic_seq_tb;
    localparam logic [1:0] IDLE = 2'd0, MEA = 2'd1, CC = 2'd2, TEST = 2'd3;
    // the mode switches as {en_mea, en_we, en_cc, en_ref, en_tst}, one row a mode (architecture,
    // "Modes")
    localparam logic [4:0] SET_NONE = 5'b00000, SET_MEA = 5'b10010, SET_CC = 5'b01110,
                           SET_TEST = 5'b01101;

    logic        clk, rst_n = 1'b0;
    logic [1:0]  mode_req = IDLE;
    logic [3:0]  code = 4'd0;
    logic [7:0]  dead = 8'd52;
    logic [15:0] win = 16'd20, half = 16'd7;
    logic        col_sel = 1'b0;
    logic        en_mea, en_we, en_cc, en_ref, en_tst, en_col, en_rst, en_hld;
    logic [15:1] t;

    hamic_seq dut (.clk, .rst_n, .mode_req, .code, .dead, .win, .half, .col_sel,
                   .en_mea, .en_we, .en_cc, .en_ref, .en_tst, .en_col, .en_rst, .en_hld, .t);

    // one cycle is 4 time units: posedge at 4k+2, outputs sampled at 4k+3
    initial begin
        clk = 1'b0;
        forever #2 clk = ~clk;
    end

    int failures = 0;
    int cyc = 0;
    string where = "reset";

    function automatic logic [4:0] row(input logic [1:0] m);
        case (m)
            MEA:     return SET_MEA;
            CC:      return SET_CC;
            TEST:    return SET_TEST;
            default: return SET_NONE;
        endcase
    endfunction

    function automatic int at_least(input int v, input int floor);
        return (v < floor) ? floor : v;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL cycle %0d (%s): %s", cyc, where, what);
    endtask

    // ---- the monitor's state, from the previous samples ----
    logic [4:0]  p_set = SET_NONE;
    logic        p_in = 1'b0, p_hld = 1'b1, p_rst = 1'b1;
    int          p_units = 0;
    int          empty_run = 1000;     // cycles in a row with every mode switch open
    int          p_code = 0;           // code present at the previous posedge
    int          cur_code = 0;         // code present at this sample's posedge
    logic        cur_col = 1'b0;
    int          run_len = 0;          // TEST: cycles of the current toggle half
    logic        run_counted = 1'b0;   // the current half started inside the settled TEST mode
    int          run_value = 0;
    int          exp_half = 7;
    int          busy = 0;             // cycles left in which a requested change may cut a toggle half
    int          made [4][4];          // changes completed on schedule, for each (from, to)
    logic [1:0]  now_mode = IDLE;      // the mode last asked for and reached
    logic [4:0]  last_make = SET_NONE; // the set of the last make (monitor's view)

    function automatic int units_of(input logic [15:1] v, output logic ok);
        int n = 0;
        ok = 1'b1;
        for (int k = 1; k <= 15; k++) begin
            if (v[k]) begin
                if (k != n + 1) ok = 1'b0;
                n = k;
            end
        end
        return n;
    endfunction

    // One clock cycle: the posedge, then the checks on the sampled outputs. Inputs set by the caller
    // before calling take effect at this posedge.
    task automatic cycle();
        logic [4:0] s;
        logic in_sw, ok, steady_test;
        int units;
        cur_code = int'(code);
        cur_col = col_sel;
        @(posedge clk);
        #1;
        cyc++;
        s = {en_mea, en_we, en_cc, en_ref, en_tst};
        in_sw = en_mea | en_we | en_ref | en_tst;
        units = units_of(t, ok);

        // sets
        if (s != SET_NONE && s != SET_MEA && s != SET_CC && s != SET_TEST)
            fail($sformatf("mode switches {mea,we,cc,ref,tst} = %05b: no row of the mode table", s));
        // hold
        if (en_hld && (in_sw || p_in))
            fail("en_hld on with, or a cycle after, a switch on inn or inp");
        if (p_hld && in_sw)
            fail("a switch on inn or inp closes with en_hld on the cycle before");
        // dead time and make
        if (s != SET_NONE && s != p_set) begin
            if (p_set != SET_NONE)
                fail($sformatf("set %05b closes the cycle after set %05b opens: no dead time", s, p_set));
            else if (empty_run < 2)
                fail($sformatf("dead time of %0d cycles before the make (at least 2)", empty_run));
            if (!en_rst || !p_rst)
                fail("en_rst not on over the make (at the make and the cycle before)");
            last_make = s;
        end
        // en_rst closes only with every switch open
        if (en_rst && !p_rst && s != SET_NONE)
            fail($sformatf("en_rst closes with set %05b on (a toggle or code change closed it)", s));
        // code
        if (!ok) fail($sformatf("t[15:1] = %015b is no thermometer code", t));
        if (units != 0 && en_rst) fail($sformatf("code %0d with en_rst on", units));
        if (units != 0 && !en_cc) fail($sformatf("code %0d with S_CC open", units));
        if (s == SET_NONE && p_set != SET_NONE && p_units != 0)
            fail($sformatf("code %0d in the cycle before the break", p_units));
        steady_test = (s == SET_TEST) && !en_rst;
        if (s == SET_CC && !en_rst && !p_rst && busy == 0 && units != cur_code)
            fail($sformatf("CC code %0d, programmed %0d", units, cur_code));
        // toggle
        if (steady_test && units != run_value) begin
            if (units != 0 && units != p_code)
                fail($sformatf("TEST code %0d, programmed %0d at the start of the half", units, p_code));
            if (run_counted && busy == 0 && run_len != exp_half)
                fail($sformatf("TEST half of %0d cycles (code %0d), programmed %0d",
                               run_len, run_value, exp_half));
            run_counted = 1'b1;
            run_len = 0;
        end
        if (!steady_test) run_counted = 1'b0;
        run_value = units;
        run_len++;
        // column
        if (en_col != cur_col) fail($sformatf("en_col = %0b, col_sel = %0b", en_col, cur_col));

        empty_run = (s == SET_NONE) ? empty_run + 1 : 0;
        p_set = s; p_in = in_sw; p_hld = en_hld; p_rst = en_rst; p_units = units;
        p_code = cur_code;
        if (busy > 0) busy--;
    endtask

    task automatic run(input int n);
        for (int k = 0; k < n; k++) cycle();
    endtask

    // Ask for mode m from a settled mode and check that it is reached on the sequence's schedule:
    // break 2 cycles after the request's posedge, make after the dead time, en_rst open after the
    // window, then the code one cycle later.
    task automatic change_to(input logic [1:0] m);
        int d, w, c0;
        logic [4:0] want;
        d = at_least(int'(dead), 3);
        w = at_least(int'(win), 1);
        want = row(m);
        where = $sformatf("to mode %0d", m);
        mode_req = m;
        busy = 3;
        cycle();                 // the request's posedge: old set, old code
        c0 = cyc;
        cycle();                 // code to 0, old set still on
        if (units_now() != 0) fail("the code is not 0 a cycle before the break");
        cycle();                 // the break
        if ({en_mea, en_we, en_cc, en_ref, en_tst} != SET_NONE) fail("no break 2 cycles after the request");
        if (!en_rst) fail("en_rst not closed at the break");
        run(d - 1);              // the rest of the dead time: every switch open
        if ({en_mea, en_we, en_cc, en_ref, en_tst} != SET_NONE)
            fail($sformatf("set on before the end of the %0d-cycle dead time", d));
        if (m == IDLE) begin
            run(2);
            if (!en_hld || !en_rst || t != '0) fail("IDLE: en_hld, en_rst not on or the code not 0");
            else made[now_mode][m]++;
            now_mode = m;
            return;
        end
        cycle();                 // the make
        if ({en_mea, en_we, en_cc, en_ref, en_tst} != want)
            fail($sformatf("make at cycle %0d after the request: set %05b, expected %05b",
                           cyc - c0 + 1, {en_mea, en_we, en_cc, en_ref, en_tst}, want));
        else made[now_mode][m]++;
        now_mode = m;
        run(w - 1);
        if (!en_rst) fail($sformatf("en_rst open before the end of the %0d-cycle window", w));
        cycle();
        if (en_rst) fail($sformatf("en_rst still on after the %0d-cycle window", w));
        if (t != '0) fail("the code applied in the cycle en_rst opens");
        where = $sformatf("in mode %0d", m);
        if (m == TEST) begin
            // the toggle starts with a low half, then the programmed code
            for (int k = 0; k < at_least(int'(half), 1); k++) begin
                cycle();
                if (t != '0) fail($sformatf("TEST code %0d in the first (low) half", units_now()));
            end
            cycle();
            if (units_now() != p_code) fail($sformatf("TEST code %0d after the first half, programmed %0d",
                                                      units_now(), p_code));
        end
    endtask

    function automatic int units_now();
        return $countones(t);
    endfunction

    // Dwell in the mode just reached: code changes in CC and TEST, a col_sel toggle.
    task automatic dwell(input logic [1:0] m);
        int h;
        h = at_least(int'(half), 1);
        run(3);
        col_sel = ~col_sel;
        if (m == CC) begin
            code = 4'd1; run(3);
            code = 4'd15; run(2);
            code = 4'd8; run(3);
            code = 4'd7; run(3);
        end else if (m == TEST) begin
            run(4 * h + 1);
            code = 4'd1;
            run(4 * h + 3);
            code = 4'd15;
            run(4 * h + 2);
        end else begin
            code = 4'd9;         // ignored in IDLE and MEA
            run(5);
        end
        code = 4'd15;
        run(2);
    endtask

    initial begin
        logic [1:0] walk [13];
        int cfg_dead [3], cfg_win [3], cfg_half [3];
        // every ordered pair of distinct modes once: an Euler circuit of the complete directed graph
        walk = '{IDLE, MEA, IDLE, CC, IDLE, TEST, MEA, CC, MEA, TEST, CC, TEST, IDLE};
        // the modes bench's dead time with a short window; the floors (dead 0 gives 3, win 0 gives 1,
        // half 0 gives 1); a short mixed set
        cfg_dead = '{52, 0, 5};
        cfg_win  = '{20, 0, 3};
        cfg_half = '{7, 0, 2};
        for (int c = 0; c < 3; c++) begin
            dead = 8'(cfg_dead[c]); win = 16'(cfg_win[c]); half = 16'(cfg_half[c]);
            exp_half = at_least(cfg_half[c], 1);
            where = $sformatf("configuration %0d, reset", c);
            mode_req = IDLE; code = 4'd15;
            rst_n = 1'b0;
            #5;
            if (!en_rst || !en_hld || t != '0 || {en_mea, en_we, en_cc, en_ref, en_tst} != SET_NONE)
                fail("reset does not give IDLE");
            rst_n = 1'b1;
            run(10);
            for (int k = 1; k < 13; k++) begin
                change_to(walk[k]);
                dwell(walk[k]);
            end
            for (int a = 0; a < 4; a++)
                for (int b = 0; b < 4; b++) begin
                    if (a != b && made[a][b] != 1)
                        fail($sformatf("configuration %0d: the change %0d to %0d made %0d times, not once",
                                       c, a, b, made[a][b]));
                    made[a][b] = 0;
                end
            // a request that moves during a change: MEA asked, CC asked in the dead time; MEA is made,
            // its window runs, then the change to CC follows (the monitors judge every cycle)
            where = $sformatf("configuration %0d, request moved in the dead time", c);
            mode_req = MEA; busy = 6;
            run(4);
            mode_req = CC;
            for (int k = 0; k < 2 * (at_least(cfg_dead[c], 3) + at_least(cfg_win[c], 1)) + 20; k++) begin
                cycle();
                if (last_make == SET_CC) break;
            end
            if (last_make != SET_CC) fail("CC not reached after the moved request");
            else if ({en_mea, en_we, en_cc, en_ref, en_tst} != SET_CC) fail("CC made but not held");
            run(at_least(cfg_win[c], 1) + 4);
            now_mode = CC;
            // reset in a mode: back to IDLE at once
            where = $sformatf("configuration %0d, reset in CC", c);
            rst_n = 1'b0;
            #1;
            if (!en_rst || !en_hld || t != '0 || {en_mea, en_we, en_cc, en_ref, en_tst} != SET_NONE)
                fail("reset in CC does not give IDLE at once");
            mode_req = IDLE;
            p_set = SET_NONE; p_in = 1'b0; p_hld = 1'b1; p_rst = 1'b1; p_units = 0;
            empty_run = 1000; run_counted = 1'b0; now_mode = IDLE; last_make = SET_NONE;
            @(posedge clk);
            #1;
        end
        $display("seq_cycles = %0d", cyc);
        $display("seq_failures = %0d", failures);
        $finish;
    end

endmodule
