// ============================================================================
// dualslope_seq.sv   conversion and test-mode sequencer
// ============================================================================

`timescale 1ns / 1ps

module dualslope_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       test,
    input  logic       cmp,
    output logic       int_en,
    output logic       tst_en,
    output logic       ref_en,
    output logic       rst_int,
    output logic       we_pre,
    output logic [8:0] dout,
    output logic       done,
    output logic       ovr
);

    // ------------------------------------------------------------------------
    // Phase lengths in clock periods
    // ------------------------------------------------------------------------

    localparam int RESET_SHORT = 4;
    localparam int RESET_LONG  = 32;
    localparam int INT_NORMAL  = 256;
    localparam int INT_TEST    = 512;
    localparam int DEINT_NORMAL = 258;
    localparam int DEINT_TEST  = 512;
    localparam int FINISH      = 2;

    typedef enum logic [2:0] {
        S_IDLE, S_RESET, S_INTEGRATE, S_DEINT, S_FINISH
    } state_t;

    state_t      state;
    logic [9:0]  count;
    logic [9:0]  last;
    logic [9:0]  code;
    logic        found;
    logic        mode;
    logic        overrange;
    logic        decided;

    // ------------------------------------------------------------------------
    // Reset release and input synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] rst_sync;
    logic [1:0] start_sync;
    logic [1:0] test_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign reset_n = rst_sync[1];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            start_sync <= 2'b00;
            test_sync  <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], start};
            test_sync  <= {test_sync[0], test};
        end

    // ------------------------------------------------------------------------
    // Comparator decision
    // ------------------------------------------------------------------------
    // CMP reaches the sequence through this one flop, so a decision that the
    // latch finishes late is seen by every register on the same edge. It
    // costs one period of latency, which the DEINT state takes off the count.

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) decided <= 1'b0;
        else          decided <= cmp;

    // ------------------------------------------------------------------------
    // Cell precharge
    // ------------------------------------------------------------------------
    // The switch closes only while RST_N is low with TEST held high. A logic
    // reset alone then never moves a charged cell, whose charge would take
    // R x C_CELL to hand back to ICELL. Both terms are pins, so WE_PRE is
    // known from the first instant of a power-up reset, with or without CLK.

    assign we_pre = ~rst_n & test;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Every enable is a flop of its own, set on the edge that enters its
    // phase, so the switch drivers see one clean edge per phase.

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= S_IDLE;
            count      <= '0;
            last       <= '0;
            code       <= '0;
            found      <= 1'b0;
            mode       <= 1'b0;
            overrange  <= 1'b0;
            int_en     <= 1'b0;
            tst_en     <= 1'b0;
            ref_en     <= 1'b0;
            rst_int    <= 1'b1;
            dout       <= '0;
            done       <= 1'b0;
            ovr        <= 1'b0;
        end else begin
            done  <= 1'b0;
            count <= count + 10'd1;

            case (state)
                // a start from idle always takes the long reset
                S_IDLE: begin
                    rst_int <= 1'b1;
                    count   <= '0;
                    if (start_sync[1]) begin
                        state <= S_RESET;
                        mode  <= test_sync[1];
                        last  <= 10'(RESET_LONG - 1);
                    end
                end

                S_RESET:
                    if (count == last) begin
                        state   <= S_INTEGRATE;
                        count   <= '0;
                        last    <= mode ? 10'(INT_TEST - 1) : 10'(INT_NORMAL - 1);
                        rst_int <= 1'b0;
                        int_en  <= ~mode;
                        tst_en  <= mode;
                    end

                S_INTEGRATE:
                    if (count == last) begin
                        state  <= S_DEINT;
                        count  <= '0;
                        last   <= mode ? 10'(DEINT_TEST - 1) : 10'(DEINT_NORMAL - 1);
                        int_en <= 1'b0;
                        tst_en <= 1'b0;
                        ref_en <= 1'b1;
                        found  <= 1'b0;
                    end

                // The decision flop holds on the first edge here what the latch
                // decided before REF_EN acted, so that edge is skipped. The
                // second carries the decision of half a period after REF_EN
                // rose, code 0, so the code is the count less one.
                S_DEINT: begin
                    if (decided && count != 0 && !found) begin
                        found  <= 1'b1;
                        code   <= count - 10'd1;
                        ref_en <= 1'b0;
                    end
                    if (count == last) begin
                        state   <= S_FINISH;
                        count   <= '0;
                        ref_en  <= 1'b0;
                        rst_int <= 1'b1;
                    end
                end

                S_FINISH:
                    if (count == 10'(FINISH - 2)) begin
                        overrange <= !found || (!mode && code >= 10'd256);
                        if (!found)
                            dout <= mode ? 9'd511 : 9'd255;
                        else if (!mode && code >= 10'd256)
                            dout <= 9'd255;
                        else
                            dout <= code[8:0];
                        ovr  <= !found || (!mode && code >= 10'd256);
                        done <= 1'b1;
                    end else begin
                        count <= '0;
                        if (start_sync[1]) begin
                            state <= S_RESET;
                            mode  <= test_sync[1];
                            last  <= (overrange || test_sync[1] != mode)
                                     ? 10'(RESET_LONG - 1) : 10'(RESET_SHORT - 1);
                        end else
                            state <= S_IDLE;
                    end

                default: state <= S_IDLE;
            endcase
        end
    end

endmodule
