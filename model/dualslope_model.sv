// ============================================================================
// dualslope_model.sv   real-number model of the analog macro
// ============================================================================

`timescale 1ns / 1ps

module dualslope_model #(
    // integrator
    parameter real C_INT        = 0.0,  // F     integrating capacitance
    parameter real A_OTA        = 0.0,  // V/V   OTA DC gain
    parameter real GBW_OTA      = 0.0,  // Hz    unity-gain frequency of the integrator loop

    // currents into SUM
    parameter real MIRROR_RATIO = 0.0,  // 1     IREF2 / IREF
    parameter real IN_GAIN      = 0.0,  // 1     ICELL / I(WE)
    parameter real IN_OFFSET    = 0.0,  // A     ICELL at zero cell current

    // switches
    parameter real T_SWITCH_ON  = 0.0,  // s     CLK edge to a steered current reaching SUM
    parameter real T_SWITCH_OFF = 0.0,  // s     CLK edge to a steered current leaving SUM
    parameter real Q_RESET      = 0.0,  // C     charge into SUM as RST_INT opens
    parameter real I_LEAK       = 0.0,  // A     leakage into SUM, VOUT at its reset level
    parameter real G_LEAK       = 0.0,  // S     leakage into SUM per volt of VOUT above reset

    // comparator
    parameter real V_OS_CMP     = 0.0,  // V     trip point above the stored reset level
    parameter real V_OD_CMP     = 0.0,  // V     overdrive that a decision needs
    parameter real T_LAG_CMP    = 0.0,  // s     lag of the preamplifier behind VOUT
    parameter real T_CMP        = 0.0   // s     falling CLK edge to CMP
) (
    input  logic clk,
    input  logic int_en,
    input  logic tst_en,
    input  logic ref_en,
    input  logic rst_int,
    input  logic we_pre,
    input  real  i_we,     // A  cell current into WE
    input  real  i_ref,    // A  bench current into IREF
    input  real  i_test,   // A  bench current into ITEST
    output logic cmp
);

    // ------------------------------------------------------------------------
    // Derived constants
    // ------------------------------------------------------------------------
    // The OTA's finite gain lets SUM move by VOUT / A, so the charge that moves
    // VOUT by one volt is C_INT (1 + 1/A). Its GBW makes VOUT follow the ideal
    // output through one pole of time constant TAU.

    localparam real PI  = 3.14159265358979;
    localparam real NS  = 1e-9;

    real c_eff;
    real tau;

    initial begin
        if (C_INT <= 0 || A_OTA <= 0 || GBW_OTA <= 0 || MIRROR_RATIO <= 0 ||
            IN_GAIN <= 0 || T_SWITCH_ON < 0 || T_SWITCH_OFF < 0 ||
            V_OD_CMP < 0 || T_CMP < 0)
            $fatal(1, "dualslope_model: a parameter is missing or out of range");
        c_eff = C_INT * (1.0 + 1.0 / A_OTA);
        tau   = 1.0 / (2.0 * PI * GBW_OTA);
    end

    // ------------------------------------------------------------------------
    // Switch drivers
    // ------------------------------------------------------------------------
    // Each steering pair acts a fixed time after the enable's CLK edge, later
    // when it opens than when it closes (make before break).

    logic int_on = 1'b0;
    logic tst_on = 1'b0;
    logic ref_on = 1'b0;
    logic rst_on = 1'b1;

    always @(int_en)  int_on <= #((int_en  ? T_SWITCH_ON : T_SWITCH_OFF) / NS) int_en;
    always @(tst_en)  tst_on <= #((tst_en  ? T_SWITCH_ON : T_SWITCH_OFF) / NS) tst_en;
    always @(ref_en)  ref_on <= #((ref_en  ? T_SWITCH_ON : T_SWITCH_OFF) / NS) ref_en;
    always @(rst_int) rst_on <= #((rst_int ? T_SWITCH_ON : T_SWITCH_OFF) / NS) rst_int;

    // ------------------------------------------------------------------------
    // Integrator state
    // ------------------------------------------------------------------------
    // Voltages are taken from VOUT's reset level: ideal is the charge on C_INT
    // over c_eff, vout the OTA's output that trails it.

    real ideal  = 0.0;
    real vout   = 0.0;
    real trip   = 0.0;
    real seen   = 0.0;
    real t_last = 0.0;

    logic was_int = 1'b0;
    logic was_tst = 1'b0;
    logic was_ref = 1'b0;
    logic was_rst = 1'b1;
    logic was_pre = 1'b0;

    // current into SUM with the switches as they stood since t_last
    function automatic real sum_current();
        real i_cell;
        i_cell = was_pre ? 0.0 : IN_GAIN * i_we + IN_OFFSET;
        return (was_int ? i_cell : 0.0)
             + (was_tst ? i_test : 0.0)
             - (was_ref ? MIRROR_RATIO * i_ref : 0.0)
             + I_LEAK + G_LEAK * vout;
    endfunction

    // Constant current over dt: the ideal output ramps at slope, and vout
    // settles onto the ramp delayed by tau.
    task automatic advance(input real t_now);
        real dt;
        real slope;
        real ideal_next;
        dt = t_now - t_last;
        if (was_rst) begin
            ideal = 0.0;
            vout  = 0.0;
        end else if (dt > 0) begin
            slope      = -sum_current() / c_eff;
            ideal_next = ideal + slope * dt;
            vout       = ideal_next - slope * tau
                       + (vout - ideal + slope * tau) * $exp(-dt / tau);
            ideal      = ideal_next;
        end
        t_last = t_now;
    endtask

    // ------------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------------
    // Every clock edge and switch action closes one interval of constant
    // current. The comparator decides here too, after the state has reached
    // the falling edge.

    logic was_clk = 1'b0;

    initial cmp = 1'b0;

    always @(clk or int_on or tst_on or ref_on or rst_on or we_pre) begin
        advance($realtime * NS);

        // auto-zero ends and the reset switch's charge lands on C_INT
        if (was_rst && !rst_on) begin
            trip  = vout + V_OS_CMP;
            ideal = ideal - Q_RESET / c_eff;
            vout  = vout - Q_RESET / c_eff;
        end

        // The latch decides on the falling CLK edge while REF_EN is high and
        // the auto-zero is open, on VOUT as the preamplifier passes it on,
        // T_LAG_CMP late. Within V_OD_CMP of the trip point it does not
        // finish in time, and the output latch keeps its last decision.
        if (was_clk && !clk && !rst_on && ref_on) begin
            seen = vout - T_LAG_CMP * (ideal - vout) / tau;
            if (seen - trip > V_OD_CMP)
                cmp <= #(T_CMP / NS) 1'b1;
            else if (seen - trip < -V_OD_CMP)
                cmp <= #(T_CMP / NS) 1'b0;
        end

        was_clk = clk;
        was_int = int_on;
        was_tst = tst_on;
        was_ref = ref_on;
        was_rst = rst_on;
        was_pre = we_pre;
    end

endmodule
