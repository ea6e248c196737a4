// ============================================================================
// seq_sim_figures.sv   made-up bench that prints known counts
// ============================================================================

`timescale 1ns / 1ps

module figures_top;
    initial begin
        #10;
        $display("FAIL made-up at 0.010 us: a known failure");
        $display("failures = 1");
        $display("checks = 7");
        $display("unknown_outputs = 4");
        $finish;
    end
endmodule
