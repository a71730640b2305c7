`timescale 1ns/1ps
// Self-checking Icarus bench of apc_ctrl.
//
// Part 1 (reset test): counts every output bit that is x or z while reset is held from time 0 with no
// clock edge, while reset is held with the clock running and every input unknown, and for 200 clocks
// after release with known inputs.
// Part 2 (function): a behavioural reference model written apart from the RTL (integer state, one
// procedural update a clock, no shared code) runs beside it; every output is compared after every rising
// edge. Directed sequences first, then constrained-random stimulus from a fixed seed for a bounded count.
// Prints "failures = N" and "unknown_outputs = N".
module tb_apc_ctrl;
    localparam int RANDOM_CYCLES = 40000;
    localparam int SEED = 20240611;

    logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, vdd_ok = 1'b0, ilim = 1'b0;
    logic [3:0]  code = 4'd0;
    logic [4:0]  trim_in = 5'd0;
    logic [14:0] therm;
    logic drv_en, ready, fault;
    logic [4:0] trim;

    apc_ctrl dut (.clk, .rst_n, .en, .code, .trim_in, .vdd_ok, .ilim,
                  .therm, .drv_en, .trim, .ready, .fault);

    always #50 clk = ~clk;   // 10 MHz

    int failures = 0;
    int unknowns = 0;
    int checks = 0;
    int seed = SEED;

    // ---------------- reference model ----------------
    // Its own words: the spec of the controller, cycle by cycle.
    int  m_vok1, m_vok2, m_il1, m_il2;   // synchroniser stages
    int  m_running;                       // 0 OFF, 1 RUN
    int  m_units;                         // thermometer units lit
    int  m_quiet;                         // clocks since RUN entry or the last step
    int  m_limit_run;                     // consecutive clocks with the synchronised ilim high in RUN
    int  m_fault, m_drv, m_ready, m_trim;

    task automatic model_reset();
        m_vok1 = 0; m_vok2 = 0; m_il1 = 0; m_il2 = 0;
        m_running = 0; m_units = 0; m_quiet = 0; m_limit_run = 0;
        m_fault = 0; m_drv = 0; m_ready = 0; m_trim = 16;
    endtask

    // One rising clock edge, with the inputs as they stood just before it.
    task automatic model_clock(input int i_en, input int i_code, input int i_trim,
                               input int i_vok, input int i_ilim);
        int vok_s, il_s, trip, step;
        vok_s = m_vok2;  il_s = m_il2;           // what the state machine sees this edge
        m_vok2 = m_vok1; m_vok1 = i_vok;
        m_il2 = m_il1;   m_il1 = i_ilim;
        m_trim = i_trim;
        trip = (m_running == 1) && (il_s == 1) && (m_limit_run + 1 >= 64);
        if (m_running == 1) begin
            if (i_en == 0 || vok_s == 0 || trip) begin
                m_running = 0; m_units = 0; m_drv = 0; m_ready = 0; m_quiet = 0; m_limit_run = 0;
            end else begin
                step = 0;
                if (m_units < i_code) begin m_units = m_units + 1; step = 1; end
                else if (m_units > i_code) begin m_units = m_units - 1; step = 1; end
                if (step) m_quiet = 0;
                else if (m_quiet < 100) m_quiet = m_quiet + 1;
                m_ready = (step == 0) && (m_units == i_code) && (m_quiet >= 100);
                m_limit_run = il_s ? m_limit_run + 1 : 0;
            end
        end else if (i_en == 1 && vok_s == 1 && m_fault == 0) begin
            m_running = 1; m_units = i_code; m_drv = 1; m_ready = 0; m_quiet = 0; m_limit_run = 0;
        end
        if (i_en == 0) m_fault = 0;
        else if (trip) m_fault = 1;
    endtask

    function automatic logic [14:0] model_therm();
        logic [14:0] t;
        t = '0;
        for (int i = 0; i < m_units; i++) t[i] = 1'b1;
        return t;
    endfunction

    // ---------------- checking ----------------
    function automatic int count_unknown();
        int n;
        n = 0;
        for (int i = 0; i < 15; i++) if (therm[i] !== 1'b0 && therm[i] !== 1'b1) n++;
        for (int i = 0; i < 5; i++) if (trim[i] !== 1'b0 && trim[i] !== 1'b1) n++;
        if (drv_en !== 1'b0 && drv_en !== 1'b1) n++;
        if (ready !== 1'b0 && ready !== 1'b1) n++;
        if (fault !== 1'b0 && fault !== 1'b1) n++;
        return n;
    endfunction

    int coverage_fault = 0, coverage_ready = 0, coverage_step = 0, coverage_vdrop = 0;

    task automatic compare(input string where);
        logic bad;
        checks++;
        bad = (therm !== model_therm()) || (drv_en !== 1'(m_drv)) || (trim !== 5'(m_trim)) ||
              (ready !== 1'(m_ready)) || (fault !== 1'(m_fault));
        if (bad) begin
            failures++;
            if (failures <= 10)
                $display("MISMATCH %s t=%0t: therm %b/%b drv_en %b/%0d trim %0d/%0d ready %b/%0d fault %b/%0d",
                         where, $time, therm, model_therm(), drv_en, m_drv, trim, m_trim,
                         ready, m_ready, fault, m_fault);
        end
        if (m_fault) coverage_fault++;
        if (m_ready) coverage_ready++;
    endtask

    // Apply inputs just after a falling edge, clock once, and compare after the rising edge.
    task automatic cycle(input logic i_en, input logic [3:0] i_code, input logic [4:0] i_trim,
                         input logic i_vok, input logic i_ilim, input string where);
        @(negedge clk);
        en = i_en; code = i_code; trim_in = i_trim; vdd_ok = i_vok; ilim = i_ilim;
        @(posedge clk);
        model_clock(i_en, i_code, i_trim, i_vok, i_ilim);
        #1;
        compare(where);
    endtask

    task automatic hold(input int n, input string where);
        for (int k = 0; k < n; k++) cycle(en, code, trim_in, vdd_ok, ilim, where);
    endtask

    // Asynchronous reset in the middle of a low clock phase.
    task automatic pulse_reset();
        @(negedge clk);
        #10 rst_n = 1'b0;
        model_reset();
        #1;
        compare("async reset");
        #10 rst_n = 1'b1;
        @(posedge clk);                                 // the edge after release, inputs unchanged
        model_clock(en, code, trim_in, vdd_ok, ilim);
        #1;
        compare("first edge after reset");
    endtask

    initial begin
        // ---- Part 1: reset test ----
        #5 rst_n = 1'b0;                                // reset asserted before any clock edge
        #1;
        unknowns += count_unknown();                    // reset held, no clock edge yet
        en = 1'bx; code = 4'bx; trim_in = 5'bx; vdd_ok = 1'bx; ilim = 1'bx;
        repeat (4) begin
            @(posedge clk); #1;
            unknowns += count_unknown();                // reset held, clock running, inputs unknown
        end
        @(negedge clk);
        en = 1'b0; code = 4'd0; trim_in = 5'd16; vdd_ok = 1'b0; ilim = 1'b0;
        #10 rst_n = 1'b1;
        repeat (200) begin
            @(posedge clk); #1;
            unknowns += count_unknown();
        end
        if (unknowns != 0) $display("unknown output bits seen after reset: %0d", unknowns);

        // ---- Part 2: directed ----
        pulse_reset();
        model_reset();
        // Initial state after reset: the model starts from reset, the RTL was reset just now.
        hold(5, "idle");
        cycle(1, 4'd7, 5'd16, 0, 0, "en without vdd_ok");
        hold(10, "waiting for vdd_ok");
        cycle(1, 4'd7, 5'd16, 1, 0, "vdd_ok rises");
        hold(130, "run at code 7, settling");
        cycle(1, 4'd0, 5'd16, 1, 0, "code 7 -> 0");
        hold(120, "stepping down");
        cycle(1, 4'd15, 5'd3, 1, 0, "code 0 -> 15, trim 3");
        hold(120, "stepping up");
        cycle(1, 4'd9, 5'd31, 1, 1, "ilim starts");
        hold(62, "ilim held 63 clocks");
        cycle(1, 4'd9, 5'd31, 1, 0, "ilim released before 64");
        hold(5, "no fault expected");
        cycle(1, 4'd9, 5'd31, 1, 1, "ilim again");
        hold(80, "ilim held past 64");
        cycle(1, 4'd9, 5'd31, 1, 0, "ilim released, fault latched");
        hold(20, "fault latched");
        cycle(0, 4'd9, 5'd31, 1, 0, "en falls: fault clears");
        hold(3, "off");
        cycle(1, 4'd4, 5'd31, 1, 0, "restart");
        hold(110, "run at code 4");
        cycle(1, 4'd4, 5'd31, 0, 0, "vdd_ok drops");
        hold(10, "off by vdd_ok");
        cycle(1, 4'd4, 5'd31, 1, 0, "vdd_ok back");
        hold(20, "run again");
        cycle(1, 4'd12, 5'd31, 1, 0, "step 4 -> 12");
        cycle(1, 4'd2, 5'd31, 1, 0, "reverse mid-step");
        hold(30, "settle to 2");
        pulse_reset();
        hold(5, "after reset mid-run");

        // ---- Part 2: random ----
        // Inputs change rarely (held for a random number of clocks), so long ilim and vdd_ok episodes
        // and full settling occur; ilim bursts are drawn long enough to reach 64 clocks.
        begin
            int r, n_hold;
            logic r_en, r_vok, r_ilim;
            logic [3:0] r_code;
            logic [4:0] r_trim;
            r_en = 1; r_vok = 1; r_ilim = 0; r_code = 0; r_trim = 16;
            for (int c = 0; c < RANDOM_CYCLES; ) begin
                r = $urandom(seed) % 100;
                seed = seed + 1;
                if (r < 30) r_code = 4'($urandom(seed) % 16);
                else if (r < 40) r_en = ~r_en;
                else if (r < 50) r_vok = ~r_vok;
                else if (r < 62) r_ilim = ~r_ilim;
                else if (r < 70) r_trim = 5'($urandom(seed) % 32);
                else if (r < 71) begin pulse_reset(); c++; end
                if (!r_en && ($urandom(seed) % 3 == 0)) r_en = 1;   // mostly enabled
                if (!r_vok && ($urandom(seed) % 3 == 0)) r_vok = 1;
                if (r_ilim && ($urandom(seed) % 2 == 0)) r_ilim = 0;  // mostly short ilim episodes
                n_hold = 1 + ($urandom(seed) % 150);
                for (int k = 0; k < n_hold && c < RANDOM_CYCLES; k++) begin
                    c++;
                    cycle(r_en, r_code, r_trim, r_vok, r_ilim, "random");
                    if (m_units != 0) coverage_step++;
                    if (m_vok2 == 0 && m_running == 0) coverage_vdrop++;
                end
            end
        end

        $display("checks = %0d (cycles with fault %0d, with ready %0d)", checks, coverage_fault,
                 coverage_ready);
        // A bench that never reached a fault or ready proves nothing about them.
        if (coverage_fault == 0 || coverage_ready == 0) begin
            $display("coverage hole: fault or ready never reached");
            failures++;
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end
endmodule
