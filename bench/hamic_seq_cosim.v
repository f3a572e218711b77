// hamic_seq_cosim: rtl/hamic_seq.sv as ngspice's d_cosim runs it in bench/cosim.sp (Verilator, built by
// `make cosim-lib` with ngspice's vlnggen into build/cosim/hamic_seq_cosim.so). Bench-only: not
// synthesised.
//
// One input and one output vector (vlnggen reorders separate ports); the deck lists the bits from the
// most significant down:
//   din  = {clk, rst_n, mode_req[1:0], code[3:0], col_sel}
//   dout = {en_mea, en_we, en_cc, en_ref, en_tst, en_col, en_rst_b, en_hld_b, t[15:1]}
// d_cosim holds every output at 0 at the operating point and until its first step after t = 0, so the
// two enables that are on in IDLE leave here inverted (en_rst_b, en_hld_b) and the deck inverts them back:
// the operating point is IDLE's. Verilator sees no edge of rst_n at t = 0, so the flip-flops take their
// reset at the first clock edge; until then (rst_n low) the outputs are IDLE's here too.
// The programming of the bench (dead time, reset window, TEST half period in cycles of 1 us) is fixed
// here, each value with its reason in bench/cosim.sp.
module hamic_seq_cosim (
    input  wire [8:0]  din,
    output wire [22:0] dout
);
    localparam [7:0]  DEAD = 8'd52;    // the modes bench's dead time: the hold against Cs
    localparam [15:0] WIN  = 16'd5000; // the plan's 5 ms settle window from the make
    localparam [15:0] HALF = 16'd1000; // TEST half period: the step bench's 500 Hz toggle

    wire        en_mea, en_we, en_cc, en_ref, en_tst, en_col, en_rst, en_hld;
    wire [15:1] t;
    wire        rst_n = din[7];

    hamic_seq seq (
        .clk(din[8]), .rst_n(rst_n), .mode_req(din[6:5]), .code(din[4:1]),
        .dead(DEAD), .win(WIN), .half(HALF), .col_sel(din[0]),
        .en_mea(en_mea), .en_we(en_we), .en_cc(en_cc), .en_ref(en_ref), .en_tst(en_tst),
        .en_col(en_col), .en_rst(en_rst), .en_hld(en_hld), .t(t)
    );

    assign dout = rst_n ? {en_mea, en_we, en_cc, en_ref, en_tst, en_col, ~en_rst, ~en_hld, t}
                        : 23'd0;
endmodule
