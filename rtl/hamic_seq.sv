// hamic_seq: the HAMIC channel's test sequencer (sg13g2_stdcell, 1 MHz clock).
//
// Mode register, the break-before-make change sequence, the reset window, the TEST toggle of the DAC
// code and the binary-to-thermometer decode (architecture.md, "Modes" and "hamic_seq"). Mode table:
//   mode   S_MEA S_WE S_CC S_REF S_TR,S_TREF  en_rst (S_RX,S_RY)      en_hld  code
//   IDLE   off   off  off  off   off          on                     on      0
//   MEA    on    off  off  on    off          window, then off       off     0
//   CC     off   on   on   on    off          window, then off       off     programmed
//   TEST   off   on   on   off   on           window, then off       off     toggles 0 / programmed
// A change of mode_req runs, one line a clock cycle:
//   code to 0 (old set still on)                                   CODE0, 1 cycle
//   break: every mode switch opens, en_rst closes                  DEAD, first cycle
//   en_hld closes one cycle after the break, opens one before the make   DEAD, the dead time
//   make: the new set closes (en_rst still on, code still 0)       WIN, first cycle
//   reset window: en_rst on, code 0, for win cycles from the make  WIN
//   en_rst opens; the code stays 0 one more cycle                  GUARD, 1 cycle
//   the programmed code (CC), or the TEST toggle from its low half    RUN
// The hold switches (inn to ref and we, inp to ref) thus never share a cycle, nor a neighbouring one,
// with a switch on inn or inp (S_MEA, S_WE, S_REF, S_TR, S_TREF): the hold is itself break-before-make, and
// the input nodes sit at the bath level at every make (design review R11). The dead time is the number
// of cycles with every mode switch open, at least 3 (one of hold between its two guard cycles, over the
// plan's least of 2); the modes bench holds for 52 (hold Ron x Cs). A change to IDLE ends after the
// dead time with the hold on. The target is latched as the change starts: a request that moves during
// a change is taken up once the new mode's window has ended, before its code applies.
// TEST: the code toggles between 0 and the programmed code, latched at the start of each high half, each
// half `half` cycles long, from a low half (so the first step, too, starts from a settled baseline after
// S_RX opens); a toggle never closes en_rst (the step is the measurement). In CC the
// programmed code applies from the cycle after en_rst opens and follows code as it changes.
// en_col follows col_sel. Every output is a flip-flop: no decode glitch reaches an analog switch or a
// DAC unit, and all outputs move on the same clock edge, one cycle after the state that decides them.
// mode_req, code, dead, win, half and col_sel come from registers on the same clock (no synchroniser).
module hamic_seq (
    input  logic        clk,      // 1 MHz
    input  logic        rst_n,    // asynchronous, active low: IDLE
    input  logic [1:0]  mode_req, // requested mode: 0 IDLE, 1 MEA, 2 CC, 3 TEST
    input  logic [3:0]  code,     // programmed DAC code, 0 to 15 units of 2 nA
    input  logic [7:0]  dead,     // dead time in cycles (values under 3 give 3)
    input  logic [15:0] win,      // reset window in cycles from the make (0 gives 1): 5000 = 5 ms
    input  logic [15:0] half,     // TEST half period in cycles (0 gives 1): 1000 = 500 Hz
    input  logic        col_sel,  // the column selects this channel
    output logic        en_mea,   // S_MEA: mea to inn
    output logic        en_we,    // S_WE: we to inn
    output logic        en_cc,    // S_CC: iout to we
    output logic        en_ref,   // S_REF: ref to inp
    output logic        en_tst,   // S_TR and S_TREF: inn to the test resistor, inp to vss
    output logic        en_col,   // S_COL: out to the column line
    output logic        en_rst,   // S_RX and S_RY: reset across the pseudo-resistors
    output logic        en_hld,   // S_HN, S_HW, S_HP: inn to ref and we, inp to ref
    output logic [15:1] t         // thermometer lines to hamic_dac: t[k] = 1 when the code >= k
);
    localparam logic [1:0] IDLE = 2'd0, MEA = 2'd1, CC = 2'd2, TEST = 2'd3;
    localparam logic [2:0] S_RUN = 3'd0, S_CODE0 = 3'd1, S_DEAD = 3'd2, S_WIN = 3'd3, S_GUARD = 3'd4;

    logic [2:0]  st;       // sequence state
    logic [1:0]  cur;      // the mode whose set is on (RUN, CODE0, WIN, GUARD) or was on (DEAD)
    logic [1:0]  tgt;      // the mode being made, latched at CODE0
    logic [15:0] cnt;      // cycles left in DEAD or WIN, counting down to 0
    logic        hi;       // TEST: the high half of the toggle
    logic [15:0] hcnt;     // TEST: cycles left in the half, counting down to 0
    logic [3:0]  tcode;    // TEST: the code latched for the high half

    // programmed lengths with their floors, as last-cycle counts (length - 1)
    logic [15:0] dead_m1, win_m1, half_m1;
    always_comb begin
        dead_m1 = (dead < 8'd3) ? 16'd2 : {8'd0, dead} - 16'd1;
        win_m1  = (win == 16'd0) ? 16'd0 : win - 16'd1;
        half_m1 = (half == 16'd0) ? 16'd0 : half - 16'd1;
    end

    // ---- sequence ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= S_RUN; cur <= IDLE; tgt <= IDLE; cnt <= '0;
            hi <= 1'b0; hcnt <= '0; tcode <= '0;
        end else begin
            case (st)
                S_RUN, S_GUARD: begin
                    if (mode_req != cur) begin
                        st  <= S_CODE0;
                        tgt <= mode_req;
                    end else if (st == S_GUARD) begin
                        st <= S_RUN; hi <= 1'b0; hcnt <= half_m1;
                    end else if (cur == TEST) begin
                        if (hcnt == 16'd0) begin
                            hi <= !hi; hcnt <= half_m1;
                            if (!hi) tcode <= code;
                        end else begin
                            hcnt <= hcnt - 16'd1;
                        end
                    end
                end
                S_CODE0: begin
                    st <= S_DEAD; cnt <= dead_m1;
                end
                S_DEAD: begin
                    if (cnt != 16'd0) begin
                        cnt <= cnt - 16'd1;
                    end else begin
                        cur <= tgt;
                        if (tgt == IDLE) begin
                            st <= S_RUN;
                        end else begin
                            st <= S_WIN; cnt <= win_m1;
                        end
                    end
                end
                S_WIN: begin
                    if (cnt != 16'd0) cnt <= cnt - 16'd1;
                    else st <= S_GUARD;
                end
                default: st <= S_RUN;
            endcase
        end
    end

    // ---- decode of the state, registered at the outputs ----
    logic        set_on;       // the current mode's switches are on
    logic        mea_n, we_n, cc_n, ref_n, tst_n, rst_nx, hld_n;
    logic [3:0]  code_n;
    logic [15:1] t_n;
    always_comb begin
        set_on = (st == S_RUN) || (st == S_CODE0) || (st == S_WIN) || (st == S_GUARD);
        mea_n  = set_on && (cur == MEA);
        we_n   = set_on && ((cur == CC) || (cur == TEST));
        cc_n   = set_on && ((cur == CC) || (cur == TEST));
        ref_n  = set_on && ((cur == MEA) || (cur == CC));
        tst_n  = set_on && (cur == TEST);
        rst_nx = (cur == IDLE) || (st == S_DEAD) || (st == S_WIN);
        // hold: in IDLE, and in the dead time but for its first cycle (unless coming from IDLE) and its
        // last (unless going to IDLE)
        hld_n  = ((st != S_DEAD) && (cur == IDLE))
              || ((st == S_DEAD) && ((cnt != dead_m1) || (cur == IDLE))
                                 && ((cnt != 16'd0) || (tgt == IDLE)));
        // the code: only in RUN (CODE0 turns it to 0 one cycle before the break)
        code_n = 4'd0;
        if (st == S_RUN) begin
            if (cur == CC) code_n = code;
            else if (cur == TEST) code_n = hi ? tcode : 4'd0;
        end
        for (int k = 1; k <= 15; k++) begin
            t_n[k] = ({1'b0, code_n} >= 5'(k));
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_mea <= 1'b0; en_we <= 1'b0; en_cc <= 1'b0; en_ref <= 1'b0; en_tst <= 1'b0;
            en_col <= 1'b0; en_rst <= 1'b1; en_hld <= 1'b1; t <= '0;
        end else begin
            en_mea <= mea_n; en_we <= we_n; en_cc <= cc_n; en_ref <= ref_n; en_tst <= tst_n;
            en_col <= col_sel; en_rst <= rst_nx; en_hld <= hld_n; t <= t_n;
        end
    end
endmodule
