// Directed tests of the power-up sequencer

`timescale 1ns / 1ps

module vco_seq_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic amp_ok = 1'b0;
    logic en_bias, settle, en_core, ready;
    int   passed = 0;
    int   failed = 0;

    localparam int BIAS = 0, CORE = 1, READY = 2;

    vco_seq dut (.*);

    always #12.5 clk = ~clk;

    task automatic check(input string name, input logic condition);
        if (condition === 1'b1) begin
            passed++;
            $display("pass: %s", name);
        end else begin
            failed++;
            $display("FAIL: %s", name);
        end
    endtask

    // Wait for an output to be high, at most a number of clock cycles
    task automatic wait_rise(input int output_index, input int cycles, output realtime seen);
        logic level;
        seen = -1.0;
        for (int k = 0; k < cycles; k++) begin
            @(posedge clk);
            #1;
            case (output_index)
                BIAS:    level = en_bias;
                CORE:    level = en_core;
                default: level = ready;
            endcase
            if (level === 1'b1) begin
                seen = $realtime;
                return;
            end
        end
    endtask

    task automatic power_down();
        en = 1'b0;
        amp_ok = 1'b0;
        repeat (6) @(posedge clk);
    endtask

    // Raise EN, raise amp_ok a delay after an output rises, and check whether READY follows
    task automatic flag_after(input string name, input int output_index, input realtime delay,
                              input int ready_cycles, input logic ready_expected);
        realtime t_output, t_flag_ready;
        en = 1'b1;
        wait_rise(output_index, 30, t_output);
        #(delay) amp_ok = 1'b1;
        wait_rise(READY, ready_cycles, t_flag_ready);
        check(name, ready_expected ? t_flag_ready > 0 : t_flag_ready < 0);
        power_down();
    endtask

    realtime t_enable, t_bias, t_core, t_ready;

    initial begin
        // Reset with every output low and known after the first clock edge
        #20 check("outputs low in reset", {en_bias, settle, en_core, ready} === 4'b0000);
        #3 rst_n = 1'b1;

        // Normal wake-up: amp_ok rises 100 ns after en_core
        @(negedge clk);
        en = 1'b1;
        t_enable = $realtime;
        wait_rise(BIAS, 10, t_bias);
        check("en_bias within 76 ns of EN", t_bias > 0 && t_bias - t_enable <= 76.0);
        check("settle rises with en_bias", settle === 1'b1);
        wait_rise(CORE, 20, t_core);
        check("en_core 12 cycles after en_bias", t_core - t_bias == 300.0);
        check("settle still closed at en_core", settle === 1'b1);
        #100 amp_ok = 1'b1;
        wait_rise(READY, 20, t_ready);
        check("ready after amp_ok low then high", t_ready > 0);
        check("settle open at ready", settle === 1'b0);

        // Amplitude lost while running: READY follows amp_ok and the core stays on
        @(negedge clk);
        amp_ok = 1'b0;
        repeat (3) @(posedge clk);
        #1 check("ready low on the third edge after amp_ok falls", ready === 1'b0);
        check("bias and core stay on with the amplitude lost", {en_bias, en_core} === 2'b11);
        @(negedge clk);
        amp_ok = 1'b1;
        wait_rise(READY, 10, t_ready);
        check("ready again once amp_ok is back", t_ready > 0);
        power_down();
        check("EN low clears every output", {en_bias, settle, en_core, ready} === 4'b0000);

        // Fast start: amp_ok rises just after the first edge that samples it with en_core high
        en = 1'b1;
        wait_rise(CORE, 30, t_core);
        @(posedge clk);
        #1 amp_ok = 1'b1;
        wait_rise(READY, 20, t_ready);
        check("ready after a start 26 ns after en_core", t_ready > 0);
        power_down();

        // Start 1 ns after en_core, which now raises READY because amp_ok has been seen low since en_bias
        flag_after("ready after a start 1 ns after en_core", CORE, 0.0, 20, 1'b1);

        // Start 24 ns after en_core, which now raises READY because the lows sampled in the bias phase count
        flag_after("ready after a start 24 ns after en_core", CORE, 23.0, 20, 1'b1);

        // Late start: amp_ok rises long after settle opens
        flag_after("ready after a start 401 ns after en_core", CORE, 400.0, 20, 1'b1);

        // Detector high from its enable onward: the only lows were sampled before en_bias
        flag_after("no ready when amp_ok is high from en_bias onward", BIAS, 0.0, 60, 1'b0);

        // amp_ok low on the two ignored edges only, rising 1 ns before the first sample of the enabled detector
        flag_after("no ready when amp_ok is low only on the edges ignored after en_bias", BIAS, 23.0, 60, 1'b0);

        // Detector low at first, then stuck high 101 ns after en_bias, before the core starts
        flag_after("no ready when amp_ok sticks high in the bias phase", BIAS, 101.0, 60, 1'b0);

        // Detector stuck high 255 ns after en_bias, whose last samples before en_core reach the logic after it
        flag_after("no ready when amp_ok sticks high late in the bias phase", BIAS, 255.0, 60, 1'b0);

        // Stuck-high detector: amp_ok is never seen low
        amp_ok = 1'b1;
        en = 1'b1;
        wait_rise(READY, 60, t_ready);
        check("no ready while amp_ok is stuck high", t_ready < 0);
        power_down();

        // No start: amp_ok never rises
        en = 1'b1;
        wait_rise(READY, 60, t_ready);
        check("no ready without amplitude", t_ready < 0);
        power_down();

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
