// ============================================================================
// seq_tb.sv   self-checking sequencer bench around the model
// ============================================================================

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// One sequencer with its own model
// ----------------------------------------------------------------------------
// The model's parameters are a stimulus here, not a measurement. They are the
// converter's design values, and only the mirror ratio and the comparator
// offset change from one channel to another.

module seq_channel #(
    parameter      NAME         = "channel",
    parameter real MIRROR_RATIO = 2.0,
    parameter real OFFSET_LSB   = 0.0    // comparator offset in LSB
) (
    input logic clk
);

    localparam int  WAIT_LIMIT = 2000;      // periods to a DONE before a hang is declared
    localparam real LSB_V      = 1.79e-3;   // 1 LSB at VOUT

    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       test  = 1'b0;
    logic       cmp;
    logic       int_en, tst_en, ref_en, rst_int, we_pre;
    logic [8:0] dout;
    logic       done, ovr;
    real        i_we   = 0.0;
    real        i_ref  = 1e-6;
    real        i_test = 1e-6;

    dualslope_seq sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .test(test), .cmp(cmp),
        .int_en(int_en), .tst_en(tst_en), .ref_en(ref_en), .rst_int(rst_int),
        .we_pre(we_pre), .dout(dout), .done(done), .ovr(ovr)
    );

    dualslope_model #(
        .C_INT        (28e-12),
        .A_OTA        (1e4),
        .GBW_OTA      (100e6),
        .MIRROR_RATIO (MIRROR_RATIO),
        .IN_GAIN      (1.0),
        .IN_OFFSET    (0.0),
        .T_SWITCH_ON  (0.8e-9),
        .T_SWITCH_OFF (0.4e-9),
        .Q_RESET      (0.0),
        .I_LEAK       (0.0),
        .G_LEAK       (0.0),
        .V_OS_CMP     (OFFSET_LSB * LSB_V),
        .V_OD_CMP     (25e-6),
        .T_CMP        (1.3e-9)
    ) model (
        .clk(clk), .int_en(int_en), .tst_en(tst_en), .ref_en(ref_en),
        .rst_int(rst_int), .we_pre(we_pre), .i_we(i_we), .i_ref(i_ref),
        .i_test(i_test), .cmp(cmp)
    );

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;
    int unknown  = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0s at %.3f us: %0s", NAME, $realtime / 1000.0, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Edge record
    // ------------------------------------------------------------------------
    // Outputs are sampled on the falling edge, so cycle is the number of the
    // rising edge that set what is seen. The stimulus waits on sampled, which
    // fires only after the record is up to date.

    int   cycle = 0;
    event sampled;

    always @(posedge clk) cycle <= cycle + 1;

    int rise_int  = -1, fall_int  = -1;
    int rise_tst  = -1, fall_tst  = -1;
    int rise_ref  = -1, fall_ref  = -1;
    int rise_rst  = -1, fall_rst  = -1;
    int rise_done = -1, fall_done = -1;
    int previous_done = -1;
    int reset_from    = 0;
    int reset_length  = -1;
    int strobes       = 0;
    int overlaps      = 0;
    int precharge_errors = 0;

    logic was_int, was_tst, was_ref, was_rst, was_done;

    always @(negedge clk) begin
        if (int_en === 1'b1 && was_int === 1'b0) rise_int = cycle;
        if (int_en === 1'b0 && was_int === 1'b1) fall_int = cycle;
        if (tst_en === 1'b1 && was_tst === 1'b0) rise_tst = cycle;
        if (tst_en === 1'b0 && was_tst === 1'b1) fall_tst = cycle;
        if (ref_en === 1'b1 && was_ref === 1'b0) rise_ref = cycle;
        if (ref_en === 1'b0 && was_ref === 1'b1) fall_ref = cycle;
        if (rst_int === 1'b1 && was_rst === 1'b0) rise_rst = cycle;
        if (rst_int === 1'b0 && was_rst === 1'b1) begin
            fall_rst     = cycle;
            reset_length = cycle - reset_from;
            strobes      = 0;
        end
        if (done === 1'b1 && was_done === 1'b0) begin
            previous_done = rise_done;
            rise_done     = cycle;
            strobes++;
        end
        if (done === 1'b0 && was_done === 1'b1) begin
            fall_done  = cycle;
            reset_from = cycle;
        end

        // steering controls are exclusive, WE_PRE follows its two pins
        if (int_en + tst_en + ref_en + rst_int > 1) overlaps++;
        if (we_pre !== (~rst_n & test)) precharge_errors++;

        was_int  = int_en;
        was_tst  = tst_en;
        was_ref  = ref_en;
        was_rst  = rst_int;
        was_done = done;
        -> sampled;
    end

    // ------------------------------------------------------------------------
    // Output checks
    // ------------------------------------------------------------------------

    function automatic int unknown_bits();
        logic [15:0] outputs;
        int count;
        outputs = {int_en, tst_en, ref_en, rst_int, we_pre, dout, done, ovr};
        count = 0;
        for (int k = 0; k < 16; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
        return count;
    endfunction

    function automatic bit at_reset_values();
        return dout === 9'd0 && done === 1'b0 && ovr === 1'b0 && int_en === 1'b0 &&
               tst_en === 1'b0 && ref_en === 1'b0 && rst_int === 1'b1 &&
               we_pre === (~rst_n & test);
    endfunction

    task automatic periods(input int count);
        repeat (count) @(sampled);
    endtask

    // ------------------------------------------------------------------------
    // Reset from power-up
    // ------------------------------------------------------------------------
    // RST_N is low from time 0 and every other input is at a known level.

    task automatic power_up(input logic test_level);
        test = test_level;
        periods(2);
        unknown += unknown_bits();
        check(at_reset_values(), "outputs not at their reset values 2 periods into reset");

        rst_n = 1'b1;
        periods(3);
        unknown += unknown_bits();
        check(at_reset_values(), "outputs left their reset values 3 periods after release");
    endtask

    // ------------------------------------------------------------------------
    // Expected sequence
    // ------------------------------------------------------------------------

    logic expect_mode   = 1'b0;   // mode of the conversion that starts next
    bit   expect_long   = 1'b1;   // its reset is the long one
    bit   back_to_back  = 1'b0;   // it follows a DONE with START held

    // START passes two synchroniser flops, and IDLE leaves on the third edge
    task automatic start_from_idle(input int width);
        start       = 1'b1;
        reset_from  = cycle + 3;
        expect_mode = test;
        expect_long = 1'b1;
        back_to_back = 1'b0;
        if (width > 0) begin
            periods(width);
            start = 1'b0;
        end
    endtask

    task automatic assert_reset(input real delay_ns);
        #(delay_ns) rst_n = 1'b0;
        #1;
        check(at_reset_values(), "outputs not at their reset values 1 ns after RST_N fell");
    endtask

    // The reset synchroniser takes two edges, then START two more.
    task automatic release_reset();
        @(sampled);
        check(at_reset_values(), "outputs left their reset values while RST_N was low");
        rst_n        = 1'b1;
        reset_from   = cycle + 5;
        expect_mode  = test;
        expect_long  = 1'b1;
        back_to_back = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // One conversion
    // ------------------------------------------------------------------------
    // Called before RESET of the conversion ends, it sets the cell current,
    // then TEST for the conversion after this one, and waits for DONE. The
    // phases are read back from the edge record.

    task automatic convert(input real current, input logic next_test,
                           output int code, output logic over);
        logic mode;
        bit   long_reset;
        bit   seen;
        int   waited;
        int   reset_periods, integrate_periods, deint_periods;
        int   enable_rise, enable_fall, other_rise;

        i_we       = current;
        mode       = expect_mode;
        long_reset = expect_long;
        periods(16);
        test        = next_test;
        expect_mode = next_test;

        seen   = 1'b0;
        waited = 16;
        while (!seen && waited < WAIT_LIMIT) begin
            @(sampled);
            waited++;
            seen = done === 1'b1;
        end
        code = dout;
        over = ovr;
        check(seen, $sformatf("no DONE within %0d periods at %.4g uA", WAIT_LIMIT, current * 1e6));
        if (!seen) return;
        @(sampled);

        reset_periods     = long_reset ? 32 : 4;
        integrate_periods = mode ? 512 : 256;
        deint_periods     = mode ? 512 : 258;
        enable_rise       = mode ? rise_tst : rise_int;
        enable_fall       = mode ? fall_tst : fall_int;
        other_rise        = mode ? rise_int : rise_tst;

        check(reset_length == reset_periods,
              $sformatf("RESET took %0d periods, not %0d", reset_length, reset_periods));
        check(enable_rise == fall_rst && enable_fall - enable_rise == integrate_periods,
              $sformatf("%0s high for %0d periods from RST_INT opening %0d periods before, not %0d",
                        mode ? "TST_EN" : "INT_EN", enable_fall - enable_rise,
                        enable_rise - fall_rst, integrate_periods));
        check(other_rise < fall_rst,
              $sformatf("%0s rose in a %0s conversion", mode ? "INT_EN" : "TST_EN",
                        mode ? "test" : "normal"));
        check(rise_ref == enable_fall && rise_rst - rise_ref == deint_periods,
              $sformatf("DEINT took %0d periods, not %0d", rise_rst - rise_ref, deint_periods));
        check(rise_done - rise_rst == 1 && fall_done - rise_done == 1 && strobes == 1,
              $sformatf("FINISH of %0d periods with %0d DONE strobes of %0d periods",
                        fall_done - rise_rst, strobes, fall_done - rise_done));
        if (back_to_back)
            check(rise_done - previous_done == reset_periods + integrate_periods + deint_periods + 2,
                  $sformatf("%0d periods from DONE to DONE", rise_done - previous_done));

        // REF_EN drops on the edge that reads the decision flop
        if (!over)
            check(fall_ref - rise_ref == code + 2,
                  $sformatf("REF_EN high for %0d periods with code %0d", fall_ref - rise_ref, code));
        else
            check(!mode && fall_ref - rise_ref >= 257,
                  $sformatf("OVR with REF_EN high for only %0d periods", fall_ref - rise_ref));

        expect_long  = over || next_test != mode;
        back_to_back = start === 1'b1;
    endtask

    // normal mode, within one count of round(128 x I / 1 uA)
    task automatic expect_code(input real current);
        int   code;
        logic over;
        int   ideal;
        convert(current, 1'b0, code, over);
        ideal = $rtoi(128.0 * current / 1e-6 + 0.5);
        check(!over && code >= ideal - 1 && code <= ideal + 1,
              $sformatf("%.4g uA reads %0d with OVR %b, not %0d", current * 1e6, code, over, ideal));
    endtask

    // past full scale
    task automatic expect_overrange(input real current);
        int   code;
        logic over;
        convert(current, 1'b0, code, over);
        check(over && code == 255,
              $sformatf("%.4g uA reads %0d with OVR %b, not 255 with OVR", current * 1e6, code, over));
    endtask

    // test mode reads 512 over the mirror ratio
    task automatic expect_ratio(input logic next_test);
        int   code;
        logic over;
        real  ideal;
        convert(0.0, next_test, code, over);
        ideal = 512.0 / MIRROR_RATIO;
        check(!over && code >= ideal - 1.0 && code <= ideal + 1.0,
              $sformatf("test mode reads %0d with OVR %b, not %.2f", code, over, ideal));
    endtask

    // RST_INT stays closed and nothing else moves while START is low
    task automatic expect_idle(input int count);
        int strobes_seen;
        int moved;
        strobes_seen = 0;
        moved        = 0;
        repeat (count) begin
            @(sampled);
            if (done !== 1'b0) strobes_seen++;
            if (rst_int !== 1'b1 || int_en !== 1'b0 || tst_en !== 1'b0 || ref_en !== 1'b0)
                moved++;
        end
        check(strobes_seen == 0, $sformatf("%0d DONE periods while idle", strobes_seen));
        check(moved == 0, $sformatf("steering controls away from idle for %0d periods", moved));
    endtask

    // A negative offset must read 0, a positive one at most its size in LSB
    // rounded up, plus one.
    task automatic expect_zero();
        int   code;
        logic over;
        int   most;
        convert(0.0, 1'b0, code, over);
        most = OFFSET_LSB < 0 ? 0 : $rtoi($ceil(OFFSET_LSB)) + 1;
        check(!over && code <= most,
              $sformatf("0 A reads %0d with OVR %b, at most %0d allowed", code, over, most));
    endtask

    task automatic finish_checks();
        check(overlaps == 0, $sformatf("%0d periods with two steering controls high", overlaps));
        check(precharge_errors == 0,
              $sformatf("WE_PRE differs from TEST and not RST_N in %0d periods", precharge_errors));
    endtask

    // ------------------------------------------------------------------------
    // Short runs
    // ------------------------------------------------------------------------

    task automatic run_ratio();
        power_up(1'b1);
        start_from_idle(0);
        expect_ratio(1'b1);
        expect_ratio(1'b1);
        finish_checks();
    endtask

    task automatic run_zero();
        power_up(1'b0);
        start_from_idle(0);
        expect_zero();
        expect_zero();
        finish_checks();
    endtask

endmodule

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

module seq_tb;

    localparam real PERIOD_NS = 25.0;

    logic clk = 1'b0;

    always #(PERIOD_NS / 2) clk = ~clk;

    seq_channel #(.NAME("nominal"))                          nominal   (.clk(clk));
    seq_channel #(.NAME("ratio_1.9"),   .MIRROR_RATIO(1.9))  ratio_low (.clk(clk));
    seq_channel #(.NAME("ratio_2.1"),   .MIRROR_RATIO(2.1))  ratio_high(.clk(clk));
    seq_channel #(.NAME("offset_-3"),   .OFFSET_LSB(-3.0))   offset_0  (.clk(clk));
    seq_channel #(.NAME("offset_-0.5"), .OFFSET_LSB(-0.5))   offset_1  (.clk(clk));
    seq_channel #(.NAME("offset_+0.5"), .OFFSET_LSB(0.5))    offset_2  (.clk(clk));
    seq_channel #(.NAME("offset_+3"),   .OFFSET_LSB(3.0))    offset_3  (.clk(clk));

    // ------------------------------------------------------------------------
    // Nominal channel
    // ------------------------------------------------------------------------

    localparam int CURRENTS = 17;

    // Both ends, the three codes of the conv bench, and halfway between codes.
    // 2 uA itself counts 256 and reads OVR, so the sweep ends at 1.99 uA.
    real range_currents[CURRENTS] = '{
        0.0, 1.0 / 128 * 1e-6, 0.25e-6, 10.5 / 128 * 1e-6, 0.4e-6, 0.5e-6,
        77.5 / 128 * 1e-6, 0.75e-6, 1.0e-6, 1.25e-6, 1.3333e-6, 1.5e-6,
        200.5 / 128 * 1e-6, 1.75e-6, 1.9e-6, 254.5 / 128 * 1e-6, 1.99e-6
    };

    task automatic run_nominal();
        int   code;
        logic over;

        nominal.power_up(1'b0);
        nominal.expect_idle(40);

        // codes over the range, START held
        nominal.start_from_idle(0);
        for (int k = 0; k < CURRENTS; k++)
            nominal.expect_code(range_currents[k]);

        // full scale, each OVR followed by the long reset
        nominal.expect_overrange(2.0e-6);
        nominal.expect_code(1.0e-6);
        nominal.expect_overrange(2.003e-6);
        nominal.expect_overrange(3.0e-6);
        nominal.expect_code(1.0e-6);
        nominal.expect_code(0.25e-6);

        // mode changes, then two test conversions back to back
        nominal.convert(1.0e-6, 1'b1, code, over);
        nominal.check(!over && code >= 127 && code <= 129,
                      $sformatf("1 uA before a mode change reads %0d with OVR %b", code, over));
        nominal.expect_ratio(1'b1);
        nominal.expect_ratio(1'b0);
        nominal.expect_code(1.0e-6);
        nominal.expect_code(1.75e-6);

        // START low ends the run after the conversion under way
        nominal.start = 1'b0;
        nominal.expect_code(0.25e-6);
        nominal.expect_idle(1200);

        // one START pulse, one conversion
        nominal.start_from_idle(1);
        nominal.expect_code(1.0e-6);
        nominal.expect_idle(1200);

        // RST_N within INTEGRATE, START held
        nominal.start_from_idle(0);
        nominal.expect_code(1.0e-6);
        nominal.periods(100);
        nominal.check(nominal.int_en === 1'b1, "RST_N did not fall within INTEGRATE");
        nominal.assert_reset(7.0);
        nominal.periods(10);
        nominal.release_reset();
        nominal.expect_code(1.75e-6);
        nominal.expect_code(1.0e-6);

        // RST_N within a test-mode DEINT, TEST high, so WE_PRE closes
        nominal.convert(1.0e-6, 1'b1, code, over);
        nominal.periods(600);
        nominal.check(nominal.ref_en === 1'b1 && nominal.test === 1'b1,
                      "RST_N did not fall within a test-mode DEINT");
        nominal.assert_reset(3.0);
        nominal.periods(10);
        nominal.release_reset();
        nominal.expect_ratio(1'b0);
        nominal.expect_code(0.25e-6);

        nominal.finish_checks();
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        fork
            run_nominal();
            ratio_low.run_ratio();
            ratio_high.run_ratio();
            offset_0.run_zero();
            offset_1.run_zero();
            offset_2.run_zero();
            offset_3.run_zero();
        join

        $display("failures = %0d", nominal.failures + ratio_low.failures + ratio_high.failures +
                 offset_0.failures + offset_1.failures + offset_2.failures + offset_3.failures);
        $display("checks = %0d", nominal.checks + ratio_low.checks + ratio_high.checks +
                 offset_0.checks + offset_1.checks + offset_2.checks + offset_3.checks);
        $display("unknown_outputs = %0d", nominal.unknown + ratio_low.unknown + ratio_high.unknown +
                 offset_0.unknown + offset_1.unknown + offset_2.unknown + offset_3.unknown);
        $finish;
    end

endmodule
