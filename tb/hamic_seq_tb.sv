// hamic_seq_tb: exhaustive bench of the decode in hamic_seq (Verilator, --binary).
// Drives every mode x code x settle x col_sel (4 x 16 x 2 x 2 = 256 vectors) and checks each output
// against the mode table of architecture.md written here as data, and the thermometer as a count of
// ones in a contiguous run from t[1]. Prints each failure and ends with 'seq_failures = N'; it exits
// 0 whatever N is (the sign-off row judges N).
module hamic_seq_tb;
    logic [1:0]  mode;
    logic [3:0]  code;
    logic        settle, col_sel;
    logic        en_mea, en_we, en_cc, en_ref, en_tst, en_col, en_rst;
    logic [15:1] t;

    hamic_seq dut (.mode, .code, .settle, .col_sel,
                   .en_mea, .en_we, .en_cc, .en_ref, .en_tst, .en_col, .en_rst, .t);

    // Reference mode table, one row per mode: {S_MEA, S_WE, S_CC, S_REF, S_TR/S_TREF, rst_always, code_applies}
    //                                   MEA WE CC REF TST RST CODE
    localparam logic [6:0] ROW_IDLE = 7'b0_0_0_0_0_1_0;
    localparam logic [6:0] ROW_MEA  = 7'b1_0_0_1_0_0_0;
    localparam logic [6:0] ROW_CC   = 7'b0_1_1_1_0_0_1;
    localparam logic [6:0] ROW_TEST = 7'b0_1_1_0_1_0_1;

    int failures = 0;

    task automatic check(input string name, input logic got, input logic want);
        if (got !== want) begin
            failures++;
            $display("FAIL mode=%0d code=%0d settle=%0b col_sel=%0b: %s = %0b, expected %0b",
                     mode, code, settle, col_sel, name, got, want);
        end
    endtask

    initial begin
        logic [6:0] row;
        int units;
        for (int m = 0; m < 4; m++) begin
            for (int c = 0; c < 16; c++) begin
                for (int s = 0; s < 2; s++) begin
                    for (int cs = 0; cs < 2; cs++) begin
                        mode = 2'(m); code = 4'(c); settle = 1'(s); col_sel = 1'(cs);
                        #1;
                        case (m)
                            0: row = ROW_IDLE;
                            1: row = ROW_MEA;
                            2: row = ROW_CC;
                            default: row = ROW_TEST;
                        endcase
                        check("en_mea", en_mea, row[6]);
                        check("en_we",  en_we,  row[5]);
                        check("en_cc",  en_cc,  row[4]);
                        check("en_ref", en_ref, row[3]);
                        check("en_tst", en_tst, row[2]);
                        check("en_col", en_col, 1'(cs));
                        check("en_rst", en_rst, row[1] | 1'(s));
                        // units that must conduct: the programmed code only where the mode applies it and
                        // no reset is on; then exactly units 1..units high
                        units = (row[0] && !(row[1] || s == 1)) ? c : 0;
                        for (int k = 1; k <= 15; k++) begin
                            check($sformatf("t[%0d]", k), t[k], 1'(k <= units));
                        end
                    end
                end
            end
        end
        $display("seq_failures = %0d", failures);
        $finish;
    end
endmodule
