// ============================================================================
// model_tb.sv   codes and fine current sweep of the model
// ============================================================================
// The model bench writes model_params.svh into the run folder and compiles
// this top with it. Each line out is "code CURRENT_A DOUT OVR".

`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD_NS = 25.0;
    localparam real I_REF     = `I_REF;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       test = 1'b0;
    logic       cmp;
    logic       int_en, tst_en, ref_en, rst_int, we_pre;
    logic [8:0] dout;
    logic       done, ovr;
    real        i_we = 0.0;
    real        i_ref = I_REF;
    real        i_test = I_REF;

    always #(PERIOD_NS / 2) clk = ~clk;

    dualslope_seq sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .test(test), .cmp(cmp),
        .int_en(int_en), .tst_en(tst_en), .ref_en(ref_en), .rst_int(rst_int),
        .we_pre(we_pre), .dout(dout), .done(done), .ovr(ovr)
    );

    dualslope_model #(
`include "model_params.svh"
    ) model (
        .clk(clk), .int_en(int_en), .tst_en(tst_en), .ref_en(ref_en),
        .rst_int(rst_int), .we_pre(we_pre), .i_we(i_we), .i_ref(i_ref),
        .i_test(i_test), .cmp(cmp)
    );

    // ------------------------------------------------------------------------
    // One conversion
    // ------------------------------------------------------------------------
    // START stays high, so conversions follow each other. The next current is
    // set on DONE, before the following integration begins.

    integer out;

    task automatic convert(input real current, output int code);
        i_we = current;
        fork : wait_done
            @(posedge done) disable wait_done;
            begin
                #(2000 * PERIOD_NS);
                $fatal(1, "model_tb: no DONE within 2000 periods");
            end
        join
        code = ovr ? 256 : dout;
        $fdisplay(out, "code %.9e %0d %0d", current, dout, ovr);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    // The sweep steps the current from 0 to i_max, and each code transition
    // found in it is then halved within its step. A code past 255 counts as
    // 256, so the last transition is found too.

    int  steps;
    int  halvings;
    real i_max;
    real current[];
    int  code[];
    int  result;
    int  j;
    real low;
    real high;
    real middle;

    initial begin
        if (!$value$plusargs("steps=%d", steps) || steps < 1)
            $fatal(1, "model_tb: +steps=N is missing");
        if (!$value$plusargs("halvings=%d", halvings) || halvings < 0)
            $fatal(1, "model_tb: +halvings=N is missing");
        if (!$value$plusargs("i_max=%f", i_max) || i_max <= 0)
            $fatal(1, "model_tb: +i_max=A is missing");
        out = $fopen("model_codes.txt", "w");
        if (out == 0) $fatal(1, "model_tb: cannot write model_codes.txt");

        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        start = 1'b1;

        // the three codes
        convert(0.25e-6, result);
        convert(1.00e-6, result);
        convert(1.75e-6, result);

        // sweep
        current = new[steps + 1];
        code    = new[steps + 1];
        for (int k = 0; k <= steps; k++) begin
            current[k] = i_max * k / steps;
            convert(current[k], code[k]);
        end

        // transitions
        for (int level = 1; level <= 256; level++) begin
            j = 0;
            while (j <= steps && code[j] < level) j++;
            if (j == 0 || j > steps) begin
                $fdisplay(out, "missing %0d", level);
                continue;
            end
            low  = current[j - 1];
            high = current[j];
            repeat (halvings) begin
                middle = (low + high) / 2;
                convert(middle, result);
                if (result >= level) high = middle;
                else                 low  = middle;
            end
            $fdisplay(out, "transition %0d %.9e %.9e", level, low, high);
        end

        $fclose(out);
        $finish;
    end

endmodule
