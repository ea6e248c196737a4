// ============================================================================
// seq_x3.sv   three sequencers for the three-conversion bench
// ============================================================================
// ngspice loads one Icarus simulation a process, so the conv bench runs its
// three converters from one top with a sequencer each.

`timescale 1ns / 1ps

module seq_x3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        test,
    input  logic [2:0]  cmp,
    output logic [2:0]  int_en,
    output logic [2:0]  tst_en,
    output logic [2:0]  ref_en,
    output logic [2:0]  rst_int,
    output logic [2:0]  we_pre,
    output logic [26:0] dout,
    output logic [2:0]  done,
    output logic [2:0]  ovr
);

    for (genvar k = 0; k < 3; k++) begin : converter
        dualslope_seq sequencer (
            .clk     (clk),
            .rst_n   (rst_n),
            .start   (start),
            .test    (test),
            .cmp     (cmp[k]),
            .int_en  (int_en[k]),
            .tst_en  (tst_en[k]),
            .ref_en  (ref_en[k]),
            .rst_int (rst_int[k]),
            .we_pre  (we_pre[k]),
            .dout    (dout[9 * k +: 9]),
            .done    (done[k]),
            .ovr     (ovr[k])
        );
    end

endmodule
