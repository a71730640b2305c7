`timescale 1ns/1ps
// apc_ctrl: the 1.2 V controller of Pennant-APC (architecture: "Blocks", apc_ctrl row).
//
// States: OFF (driver disabled, thermometer 0) and RUN (driver enabled, thermometer at or stepping
// toward the target code). A fault (current limit held FAULT_CLOCKS clocks) returns to OFF and latches
// `fault` until en falls; while fault is set the controller stays in OFF.
//   OFF -> RUN   when en and the synchronised vdd_ok are high and no fault is latched. At RUN entry the
//                thermometer takes the target at once: the analog softstart ramps the current.
//   RUN -> OFF   when en or the synchronised vdd_ok falls, or on the fault.
// In RUN a later change of code steps the thermometer one unit a clock toward the new target, so the
// sense resistor never jumps by more than one unit between loop updates.
// Every output is a register (no combinational path from an input to an output).
module apc_ctrl #(
    parameter int SETTLE_CLOCKS = 100,  // ready delay: 100 clocks = 10 us at the nominal 10 MHz clock
    parameter int FAULT_CLOCKS  = 64    // ilim held this many clocks -> fault
) (
    input  logic        clk,
    input  logic        rst_n,     // asynchronous, active low
    input  logic        en,
    input  logic [3:0]  code,
    input  logic [4:0]  trim_in,
    input  logic        vdd_ok,    // from the analog supervisor (asynchronous)
    input  logic        ilim,      // from the driver's clamp (asynchronous)
    output logic [14:0] therm,     // therm[i] = 1 for i < level (level k -> k ones)
    output logic        drv_en,
    output logic [4:0]  trim,
    output logic        ready,
    output logic        fault
);
    // Reset value of the trim register: 16 is mid-scale, the bandgap's nominal untrimmed tap
    // (vset_raw = 0.50 V at trim 16). Held in reset, the reference then sits at its centre instead of
    // at an end of the +-12% range, and the macro's trim inputs never see an unknown level.
    localparam logic [4:0] TRIM_RESET = 5'd16;

    localparam int SW = $clog2(SETTLE_CLOCKS + 1);
    localparam int FW = $clog2(FAULT_CLOCKS + 1);

    // Two-flop synchronisers on the two asynchronous analog inputs.
    logic vdd_ok_m, vdd_ok_s, ilim_m, ilim_s;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vdd_ok_m <= 1'b0;
            vdd_ok_s <= 1'b0;
            ilim_m   <= 1'b0;
            ilim_s   <= 1'b0;
        end else begin
            vdd_ok_m <= vdd_ok;
            vdd_ok_s <= vdd_ok_m;
            ilim_m   <= ilim;
            ilim_s   <= ilim_m;
        end
    end

    logic          run_q;      // state: 1 = RUN, 0 = OFF
    logic [3:0]    level;      // the thermometer's present count
    logic [SW-1:0] settle;     // clocks since RUN entry or the last step, saturating at SETTLE_CLOCKS
    logic [FW-1:0] ilim_cnt;   // consecutive clocks with ilim_s high in RUN

    function automatic logic [14:0] thermo(input logic [3:0] k);
        for (int i = 0; i < 15; i++) thermo[i] = (i < k);
    endfunction

    // Next-state logic.
    logic          go_off, fault_now;
    logic [3:0]    level_n;
    logic          stepped;
    always_comb begin
        fault_now = run_q && ilim_s && (ilim_cnt == FW'(FAULT_CLOCKS - 1));
        go_off    = !en || !vdd_ok_s || fault_now;
        stepped   = 1'b0;
        level_n   = level;
        if (!run_q) begin
            level_n = code;                  // entry: the target at once
        end else if (level < code) begin
            level_n = level + 4'd1;          // later changes: one unit a clock
            stepped = 1'b1;
        end else if (level > code) begin
            level_n = level - 4'd1;
            stepped = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_q    <= 1'b0;
            level    <= 4'd0;
            settle   <= '0;
            ilim_cnt <= '0;
            therm    <= '0;
            drv_en   <= 1'b0;
            ready    <= 1'b0;
            fault    <= 1'b0;
            trim     <= TRIM_RESET;
        end else begin
            trim <= trim_in;                 // a registered copy
            if (!en) fault <= 1'b0;          // the latched fault clears only when en falls
            else if (fault_now) fault <= 1'b1;

            if (run_q) begin
                if (go_off) begin
                    run_q    <= 1'b0;
                    level    <= 4'd0;
                    therm    <= '0;
                    drv_en   <= 1'b0;
                    ready    <= 1'b0;
                    settle   <= '0;
                    ilim_cnt <= '0;
                end else begin
                    level    <= level_n;
                    therm    <= thermo(level_n);
                    ilim_cnt <= ilim_s ? ilim_cnt + FW'(1) : '0;
                    if (stepped) settle <= '0;
                    else if (settle != SW'(SETTLE_CLOCKS)) settle <= settle + SW'(1);
                    // ready: running at the target. RUN, the thermometer equal to the target code, and
                    // SETTLE_CLOCKS (about 10 us at 10 MHz, the loop's settling with margin) since RUN
                    // entry or the last step. It falls on the clock that starts a step.
                    ready <= !stepped && (level_n == code) &&
                             (settle >= SW'(SETTLE_CLOCKS - 1));
                end
            end else if (en && vdd_ok_s && !fault) begin
                run_q    <= 1'b1;
                level    <= level_n;
                therm    <= thermo(level_n);
                drv_en   <= 1'b1;
                ready    <= 1'b0;
                settle   <= '0;
                ilim_cnt <= '0;
            end
        end
    end
endmodule
