// Self-checking bench of the power-up sequencer

`timescale 1ns / 1ps

module vco_seq_bench
    import vco_macro_pkg::*;
#(
    parameter int N_BIAS   = 12,
    parameter int N_SETTLE = 4,
    parameter int N_READY  = 4
);

    localparam realtime PERIOD = 25.0;
    localparam int      BIAS = 0, SETTLE = 1, CORE = 2, READY = 3;
    localparam int      WAKE_LIMIT = 4 * (N_BIAS + N_SETTLE + N_READY) + 80;
    localparam int      SHOWN_MISMATCHES = 4;

    logic clk    = 1'b0;
    logic rst_n  = 1'b1;
    logic en     = 1'b0;
    logic amp_ok;
    logic en_bias, settle, en_core, ready;

    vco_seq #(
        .N_BIAS   (N_BIAS),
        .N_SETTLE (N_SETTLE),
        .N_READY  (N_READY)
    ) dut (.*);

    vco_macro_model macro (
        .en_bias (en_bias),
        .en_core (en_core),
        .amp_ok  (amp_ok)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count clock edges
    int cycle = 0;

    always @(posedge clk)
        cycle++;

    // Record the edge after which each output last moved
    int bias_rise, bias_fall, settle_rise, settle_fall, core_rise, ready_rise, ready_fall;
    int bias_falls = 0, core_falls = 0, ready_rises = 0;

    always @(posedge en_bias) bias_rise = cycle;
    always @(negedge en_bias) begin bias_fall = cycle; bias_falls++; end
    always @(posedge settle)  settle_rise = cycle;
    always @(negedge settle)  settle_fall = cycle;
    always @(posedge en_core) core_rise = cycle;
    always @(negedge en_core) core_falls++;
    always @(posedge ready)   begin ready_rise = cycle; ready_rises++; end
    always @(negedge ready)   ready_fall = cycle;

    // Record the first edge that samples amp_ok high
    int amp_rise_edge;

    always @(posedge amp_ok) amp_rise_edge = cycle + 1;

    // Case bookkeeping
    string case_name = "power-on reset";
    int    case_checks = 0, case_failed = 0, case_cycles = 0;
    int    cases = 0, failed_cases = 0, failures = 0, unknown = 0;
    bit    comparing = 1'b0;

    task automatic fail(input string what);
        case_failed++;
        failures++;
        $display("    failed: %s, %s, cycle %0d", case_name, what, cycle);
    endtask

    task automatic check(input string what, input bit condition);
        case_checks++;
        if (!condition)
            fail(what);
    endtask

    task automatic begin_case(input string name);
        case_name    = name;
        case_checks  = 0;
        case_failed  = 0;
        case_cycles  = 0;
    endtask

    task automatic end_case();
        cases++;
        if (case_failed > 0)
            failed_cases++;
        $display("%s  %s (%0d checks, %0d cycles compared, %0d failed)",
                 case_failed > 0 ? "FAIL" : "pass", case_name, case_checks, case_cycles, case_failed);
    endtask

    // Flag an input that moves on a rising clock edge, where the sampled value is a race
    function automatic bit on_rising_edge(input realtime at);
        realtime offset;
        offset = at - PERIOD / 2 - PERIOD * $floor((at - PERIOD / 2) / PERIOD);
        return offset < 0.01 || offset > PERIOD - 0.01;
    endfunction

    always @(en or amp_ok or rst_n)
        if (comparing && on_rising_edge($realtime))
            fail("an input moved on a rising clock edge");

    // Expected outputs, edge by edge, from the synchronised inputs
    logic [1:0] en_pipe, amp_pipe, bias_pipe, core_pipe;
    logic       core_late;
    logic       en_late, amp_late, bias_late, bias_before, core_before, settle_before;
    int         on_cycles, high_run;
    bit         low_seen;
    logic       want_bias, want_settle, want_core, want_ready;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_pipe   = '0;
            amp_pipe  = '0;
            bias_pipe = '0;
            core_pipe = '0;
            on_cycles = 0;
            high_run  = 0;
            low_seen  = 1'b0;
            {want_bias, want_settle, want_core, want_ready} = '0;
        end else begin
            en_late       = en_pipe[1];
            amp_late      = amp_pipe[1];
            bias_late     = bias_pipe[1];
            core_late     = core_pipe[1];
            core_pipe     = {core_pipe[0], want_core};
            en_pipe       = {en_pipe[0], en};
            amp_pipe      = {amp_pipe[0], amp_ok};
            bias_pipe     = {bias_pipe[0], want_bias};
            bias_before   = want_bias;
            core_before   = want_core;
            settle_before = want_settle;

            if (en_late !== 1'b1) begin
                on_cycles = 0;
                high_run  = 0;
                low_seen  = 1'b0;
                {want_bias, want_settle, want_core, want_ready} = '0;
            end else begin
                on_cycles++;
                want_bias   = 1'b1;
                want_settle = on_cycles <= N_BIAS + N_SETTLE;
                want_core   = on_cycles > N_BIAS;

                // Watch amp_ok from en_bias, and count high samples only once the core is on.
                // A low counts only if amp_ok was sampled with en_bias already high.
                if (bias_before) begin
                    want_ready = amp_late === 1'b1 && low_seen && high_run >= N_READY && !settle_before;
                    if (amp_late !== 1'b1) begin
                        if (bias_late)
                            low_seen = 1'b1;
                        high_run = 0;
                    end else if (low_seen && core_late) begin
                        high_run++;
                    end else begin
                        if (!core_late)
                            low_seen = 1'b0;
                        high_run = 0;
                    end
                end else begin
                    high_run   = 0;
                    low_seen   = 1'b0;
                    want_ready = 1'b0;
                    core_pipe  = '0;
                end
            end
        end
    end

    // Reduce with XOR, because Icarus 13 returns 1 from $isunknown of a concatenation of known bits
    function automatic bit any_unknown(input logic [3:0] value);
        return (^value) === 1'bx;
    endfunction

    // Compare every output in the middle of each cycle
    always @(negedge clk) begin
        if (comparing) begin
            case_cycles++;
            if ({en_bias, settle, en_core, ready} !== {want_bias, want_settle, want_core, want_ready}) begin
                case_failed++;
                failures++;
                if (case_failed <= SHOWN_MISMATCHES)
                    $display("    failed: %s, cycle %0d, outputs %b%b%b%b, expected %b%b%b%b (en_bias settle en_core ready)",
                             case_name, cycle, en_bias, settle, en_core, ready,
                             want_bias, want_settle, want_core, want_ready);
            end
            if (any_unknown({en_bias, settle, en_core, ready}))
                unknown++;
        end
    end

    // Count any output that turns unknown between the comparisons
    always @(en_bias or settle or en_core or ready)
        if (comparing && any_unknown({en_bias, settle, en_core, ready})) begin
            unknown++;
            $display("    failed: %s, an output turned unknown, cycle %0d", case_name, cycle);
        end

    function automatic logic level(input int which);
        case (which)
            BIAS:    return en_bias;
            SETTLE:  return settle;
            CORE:    return en_core;
            default: return ready;
        endcase
    endfunction

    function automatic int later(input int first, input int second);
        return first > second ? first : second;
    endfunction

    // Wait for the given edge, then look just after it
    task automatic to_edge(input int target);
        do begin
            @(posedge clk);
            #1;
        end while (cycle < target);
    endtask

    task automatic wait_level(input int which, input logic value, input int limit, output bit seen);
        seen = level(which) === value;
        for (int k = 0; k < limit && !seen; k++) begin
            @(posedge clk);
            #1;
            seen = level(which) === value;
        end
    endtask

    // Raise EN and return the edge that samples it
    task automatic raise_en(output int sampled);
        @(negedge clk);
        en = 1'b1;
        sampled = cycle + 1;
    endtask

    // Check a whole wake-up from the edge that first sees EN high out of reset or power-down
    task automatic check_wake(input int sampled);
        bit seen;

        wait_level(READY, 1'b1, WAKE_LIMIT, seen);
        check("READY rises", seen);
        if (!seen)
            return;

        check("en_bias on the third edge that sees EN high", bias_rise == sampled + 2);
        check("settle rises with en_bias", settle_rise == bias_rise);
        check("en_core N_BIAS cycles after en_bias", core_rise == bias_rise + N_BIAS);
        check("settle falls N_SETTLE cycles after en_core", settle_fall == core_rise + N_SETTLE);
        check("READY N_READY + 2 edges after amp_ok is sampled high, and after settle falls",
              ready_rise == later(amp_rise_edge + N_READY + 2, settle_fall + 1));
    endtask

    // Drop EN and check that every output falls on the third edge that sees it low.
    // With cycles_low 0 EN stays low, otherwise it is raised again after that many edges.
    task automatic drop_en(input int cycles_low, output int sampled);
        int   low_at;
        logic was_bias;

        @(negedge clk);
        en       = 1'b0;
        low_at   = cycle + 1;
        was_bias = en_bias;
        sampled  = 0;
        if (cycles_low > 0)
            fork
                begin
                    repeat (cycles_low) @(negedge clk);
                    en = 1'b1;
                end
            join_none

        to_edge(low_at + 2);
        check("every output low on the third edge after EN falls", {en_bias, settle, en_core, ready} === 4'b0000);
        if (was_bias === 1'b1)
            check("en_bias held until the third edge after EN falls", bias_fall == low_at + 2);

        if (cycles_low > 0) begin
            wait (en === 1'b1);
            sampled = low_at + cycles_low;
        end
    endtask

    task automatic power_down();
        int sampled;

        drop_en(0, sampled);
        repeat (4) @(negedge clk);
        macro.configure(STARTS, 101.0);
        #1 check("powered down", {en_bias, settle, en_core, ready} === 4'b0000 && amp_ok === 1'b0);
    endtask

    // Raise EN and wait for a phase of the sequence
    localparam int PHASE_BIAS = 0, PHASE_CORE = 1, PHASE_WAIT = 2, PHASE_READY = 3;

    function automatic string phase_name(input int phase);
        case (phase)
            PHASE_BIAS:  return "bias";
            PHASE_CORE:  return "core with settle closed";
            PHASE_WAIT:  return "waiting for amp_ok";
            default:     return "ready";
        endcase
    endfunction

    task automatic reach_phase(input int phase);
        int sampled;
        bit seen;

        if (phase == PHASE_WAIT)
            macro.configure(STARTS, (N_SETTLE + 8) * PERIOD + 3.0);
        raise_en(sampled);
        case (phase)
            PHASE_BIAS:  wait_level(BIAS, 1'b1, WAKE_LIMIT, seen);
            PHASE_CORE:  wait_level(CORE, 1'b1, WAKE_LIMIT, seen);
            PHASE_WAIT: begin
                wait_level(CORE, 1'b1, WAKE_LIMIT, seen);
                wait_level(SETTLE, 1'b0, WAKE_LIMIT, seen);
            end
            default:     wait_level(READY, 1'b1, WAKE_LIMIT, seen);
        endcase
        check($sformatf("reached the %s phase", phase_name(phase)), seen);
        if (phase == PHASE_WAIT)
            check("amp_ok still low", amp_ok === 1'b0);
    endtask

    // Cases
    task automatic normal_wake(input string name, input realtime delay);
        int sampled;

        begin_case(name);
        macro.configure(STARTS, delay);
        raise_en(sampled);
        check_wake(sampled);
        repeat (40) @(posedge clk);
        #1 check("running outputs held", {en_bias, settle, en_core, ready} === 4'b1011);
        power_down();
        end_case();
    endtask

    task automatic no_ready(input string name, input behaviour_t how, input realtime delay);
        int sampled;
        int rises;

        begin_case(name);
        macro.configure(how, delay);
        rises = ready_rises;
        raise_en(sampled);
        repeat (WAKE_LIMIT) @(posedge clk);
        #1 check("READY never rises", ready_rises == rises && ready === 1'b0);
        check("bias and core stay on", {en_bias, settle, en_core} === 3'b101);
        power_down();
        end_case();
    endtask

    task automatic amplitude_lost(input string name, input int cycles_lost);
        int sampled;
        int lost_at;
        int falls;
        bit seen;

        begin_case(name);
        macro.configure(STARTS, 101.0);
        raise_en(sampled);
        check_wake(sampled);
        repeat (10) @(posedge clk);
        falls = bias_falls + core_falls;

        @(negedge clk);
        macro.lose_amplitude();
        lost_at = cycle + 1;
        if (cycles_lost > 0)
            fork
                begin
                    repeat (cycles_lost) @(negedge clk);
                    macro.restore_amplitude();
                end
            join_none

        to_edge(lost_at + 2);
        check("READY falls on the third edge after amp_ok falls", ready === 1'b0 && ready_fall == lost_at + 2);

        if (cycles_lost > 0) begin
            wait_level(READY, 1'b1, WAKE_LIMIT, seen);
            check("READY rises again N_READY + 2 edges after amp_ok is sampled high",
                  seen && ready_rise == amp_rise_edge + N_READY + 2);
        end else begin
            repeat (WAKE_LIMIT) @(posedge clk);
            #1 check("READY stays low while the amplitude is lost", ready === 1'b0);
        end
        check("bias and core stay on, settle open", {en_bias, settle, en_core} === 3'b101 && bias_falls + core_falls == falls);
        power_down();
        end_case();
    endtask

    task automatic en_dropped(input int phase, input int cycles_low);
        int sampled;

        if (cycles_low > 1)
            begin_case($sformatf("EN low for %0d cycles in the %s phase", cycles_low, phase_name(phase)));
        else
            begin_case($sformatf("EN low for 1 cycle in the %s phase", phase_name(phase)));
        reach_phase(phase);
        drop_en(cycles_low, sampled);
        macro.configure(STARTS, 101.0);
        check_wake(sampled);
        power_down();
        end_case();
    endtask

    task automatic reset_asserted(input int phase, input int cycles_low);
        int    sampled;
        string length;

        if (cycles_low > 0)
            length = $sformatf("%0d cycles", cycles_low);
        else
            length = "3 ns";
        begin_case($sformatf("reset for %s in the %s phase", length, phase_name(phase)));
        reach_phase(phase);
        @(negedge clk);
        #5 rst_n = 1'b0;
        #1 check("every output low as reset is asserted", {en_bias, settle, en_core, ready} === 4'b0000);
        if (cycles_low > 0) begin
            repeat (cycles_low) @(negedge clk);
            #1 check("every output low in reset", {en_bias, settle, en_core, ready} === 4'b0000);
            @(negedge clk);
        end else begin
            #2;
        end
        rst_n = 1'b1;
        sampled = cycle + 1;
        macro.configure(STARTS, 101.0);
        check_wake(sampled);
        power_down();
        end_case();
    endtask

    initial begin
        $display("sequencer bench, N_BIAS %0d, N_SETTLE %0d, N_READY %0d", N_BIAS, N_SETTLE, N_READY);

        // Power-on reset with EN low
        #2 rst_n = 1'b0;
        #1 comparing = 1'b1;
        check("every output low as reset is asserted", {en_bias, settle, en_core, ready} === 4'b0000);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #1 check("every output low after reset with EN low", {en_bias, settle, en_core, ready} === 4'b0000);
        end_case();

        // Wake-up and start timing
        normal_wake("normal wake-up", 101.0);
        normal_wake("start 26 ns after en_core, sampled low once with en_core high", 26.0);
        normal_wake("start long after settle opens", (N_SETTLE + 30) * PERIOD + 7.0);

        // Start before the first sample taken with en_core high, which now raises READY
        // because the detector has seen the dead tank low through the bias phase
        normal_wake("start 1 ns after en_core", 1.0);
        normal_wake("start 24 ns after en_core", 24.0);

        // Missing or false amplitude flag
        no_ready("no start", NEVER_STARTS, 101.0);
        no_ready("amp_ok stuck high from en_bias onward", STUCK_HIGH, 0.0);
        no_ready("amp_ok low only on the two ignored edges after en_bias", STUCK_HIGH, PERIOD - 1.0);
        no_ready("amp_ok sticks high 101 ns after en_bias", STUCK_HIGH, 101.0);
        // Stick in the last two cycles before en_core, whose samples reach the logic after en_core rises
        no_ready("amp_ok sticks high 45 ns before en_core", STUCK_HIGH, N_BIAS * PERIOD - 45.0);
        no_ready("amp_ok sticks high 20 ns before en_core", STUCK_HIGH, N_BIAS * PERIOD - 20.0);

        // Amplitude lost after READY
        amplitude_lost("amplitude lost for 1 cycle after READY", 1);
        amplitude_lost("amplitude lost for 10 cycles after READY", 10);
        amplitude_lost("amplitude lost for good after READY", 0);

        // EN dropped and raised again in every phase
        for (int phase = PHASE_BIAS; phase <= PHASE_READY; phase++) begin
            en_dropped(phase, 1);
            en_dropped(phase, 8);
        end

        // Reset asserted in every phase
        for (int phase = PHASE_BIAS; phase <= PHASE_READY; phase++) begin
            reset_asserted(phase, 0);
            reset_asserted(phase, 4);
        end

        comparing = 1'b0;
        $display("summary: %0d cases, %0d failed, %0d failed checks, %0d unknown outputs",
                 cases, failed_cases, failures, unknown);
        $finish;
    end

    // Stop a bench that hangs, which leaves the summary out
    initial begin
        repeat (200000) @(posedge clk);
        $display("bench stopped at its cycle limit");
        $finish;
    end

endmodule
