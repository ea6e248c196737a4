// ============================================================================
// seq_sim_broken.sv   made-up bench that does not compile
// ============================================================================

`timescale 1ns / 1ps

module broken_top;
    initial begin
        $display("failures = 0")
        $display("checks = 7");
        $display("unknown_outputs = 0");
    end
endmodule
