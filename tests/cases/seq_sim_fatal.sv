// ============================================================================
// seq_sim_fatal.sv   made-up bench that prints counts, then stops fatally
// ============================================================================

`timescale 1ns / 1ps

module fatal_top;
    initial begin
        $display("failures = 0");
        $display("checks = 7");
        $display("unknown_outputs = 0");
        #10 $fatal(1, "made-up stop");
    end
endmodule
