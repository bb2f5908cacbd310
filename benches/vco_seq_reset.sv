// Sequencer reset test

`timescale 1ns / 1ps

module vco_seq_reset;

    localparam int          COMBINATIONS = 16;
    localparam logic [3:0]  LEVELS = 4'bzx10;
    localparam int          RUN_CYCLES = 80;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic [COMBINATIONS-1:0] en_bias, settle, en_core, ready;
    int   unknown = 0;
    int   high = 0;

    always #12.5 clk = ~clk;

    // One sequencer for each pair of en and amp_ok levels, every one starting unknown
    for (genvar i = 0; i < COMBINATIONS; i++) begin : combination
        vco_seq dut (
            .clk     (clk),
            .rst_n   (rst_n),
            .en      (LEVELS[i % 4]),
            .amp_ok  (LEVELS[i / 4]),
            .en_bias (en_bias[i]),
            .settle  (settle[i]),
            .en_core (en_core[i]),
            .ready   (ready[i])
        );
    end

    function automatic string level_name(input int index);
        case (index)
            0:       return "0";
            1:       return "1";
            2:       return "x";
            default: return "z";
        endcase
    endfunction

    function automatic bit known_inputs(input int i);
        return i % 4 < 2 && i / 4 < 2;
    endfunction

    // Count the outputs that are not 0 in reset, or unknown out of it, for the chosen sequencers
    int step_unknown, step_high;

    task automatic count(input string step, input bit in_reset, input bit only_known_inputs);
        logic [3:0] outputs;

        for (int i = 0; i < COMBINATIONS; i++) begin
            if (only_known_inputs && !known_inputs(i))
                continue;
            outputs = {en_bias[i], settle[i], en_core[i], ready[i]};
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                    step_unknown++;
                    $display("    unknown: %s, en %s, amp_ok %s, outputs %b (en_bias settle en_core ready)",
                             step, level_name(i % 4), level_name(i / 4), outputs);
                end else if (in_reset && outputs[bit_index] === 1'b1) begin
                    step_high++;
                    $display("    high in reset: %s, en %s, amp_ok %s, outputs %b (en_bias settle en_core ready)",
                             step, level_name(i % 4), level_name(i / 4), outputs);
                end
            end
        end
    endtask

    task automatic begin_step();
        step_unknown = 0;
        step_high    = 0;
    endtask

    task automatic end_step(input string step, input int samples);
        unknown += step_unknown;
        high    += step_high;
        $display("%s  %s (%0d unknown, %0d high in reset, over %0d sample times)",
                 step_unknown + step_high > 0 ? "FAIL" : "pass", step, step_unknown, step_high, samples);
    endtask

    initial begin
        $display("sequencer reset test, en and amp_ok each at 0, 1, x and z");

        // Assert reset from power-up, before the first clock edge
        begin_step();
        #3 rst_n = 1'b0;
        #1 count("reset asserted from power-up", 1'b1, 1'b0);
        end_step("reset asserted from power-up, before any clock edge", 1);

        // Hold reset over a few clock edges
        begin_step();
        repeat (4) begin
            @(negedge clk);
            count("reset held", 1'b1, 1'b0);
        end
        end_step("reset held over 4 clock edges", 4);

        // Release reset and run, where only known inputs give known outputs
        begin_step();
        rst_n = 1'b1;
        repeat (RUN_CYCLES) begin
            @(negedge clk);
            count("running", 1'b0, 1'b1);
        end
        end_step("running out of reset with en and amp_ok at 0 or 1", RUN_CYCLES);

        // Reset again from a running, partly unknown state
        begin_step();
        #5 rst_n = 1'b0;
        #1 count("reset asserted while running", 1'b1, 1'b0);
        repeat (4) begin
            @(negedge clk);
            count("reset held after running", 1'b1, 1'b0);
        end
        end_step("reset asserted while running, then held over 4 clock edges", 5);

        $display("reset summary: %0d unknown outputs, %0d outputs high in reset", unknown, high);
        $finish;
    end

endmodule
