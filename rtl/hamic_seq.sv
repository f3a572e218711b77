// hamic_seq: control logic of the HAMIC channel (sg13g2_stdcell).
//
// This first issue holds only the combinational decode: the mode (IDLE, MEA, CC, TEST), the
// programmed 4-bit DAC code, the settle flag and the column select in; the seven switch enables
// and the DAC's thermometer lines t[15:1] out (architecture.md, "Modes"):
//   mode   S_MEA S_WE S_CC S_REF S_TR,S_TREF  code
//   IDLE   off   off  off  off   off          0     (S_RX, S_RY on)
//   MEA    on    off  off  on    off          0
//   CC     off   on   on   on    off          programmed
//   TEST   off   on   on   off   on           programmed
// en_rst (S_RX, S_RY) is on in IDLE and whenever settle = 1 (the reset window after a make).
// The code is forced to 0 whenever en_rst is on: a stimulus applied while the amplifier is shorted
// would never be recorded (second design review). en_col follows col_sel.
// Thermometer: t[k] = 1 (unit k to iout) when the applied code >= k.
//
// Comes later: the mode register and the change sequencer (code to 0, break-before-make with a
// dead time of at least 2 cycles, make, code, settle timer) and the TEST toggle of the code.
module hamic_seq (
    input  logic [1:0]  mode,     // 0 IDLE, 1 MEA, 2 CC, 3 TEST
    input  logic [3:0]  code,     // programmed DAC code, 0 to 15 units of 2 nA
    input  logic        settle,   // 1 while the reset window after a make runs
    input  logic        col_sel,  // the column selects this channel
    output logic        en_mea,   // S_MEA: mea to inn
    output logic        en_we,    // S_WE: we to inn
    output logic        en_cc,    // S_CC: iout to we
    output logic        en_ref,   // S_REF: ref to inp
    output logic        en_tst,   // S_TR and S_TREF: inn to the test resistor, inp to vss
    output logic        en_col,   // S_COL: out to the column line
    output logic        en_rst,   // S_RX and S_RY: reset across the pseudo-resistors
    output logic [15:1] t         // thermometer lines to hamic_dac
);
    localparam logic [1:0] IDLE = 2'd0, MEA = 2'd1, CC = 2'd2, TEST = 2'd3;

    logic [3:0] code_applied;

    always_comb begin
        en_mea = (mode == MEA);
        en_we  = (mode == CC) || (mode == TEST);
        en_cc  = (mode == CC) || (mode == TEST);
        en_ref = (mode == MEA) || (mode == CC);
        en_tst = (mode == TEST);
        en_col = col_sel;
        en_rst = (mode == IDLE) || settle;
        // the code applies only in CC and TEST, and only after S_RX, S_RY have opened
        code_applied = (en_cc && !en_rst) ? code : 4'd0;
        for (int k = 1; k <= 15; k++) begin
            t[k] = ({1'b0, code_applied} >= 5'(k));
        end
    end
endmodule
