// Behavioural VCO macro for the sequencer bench

`timescale 1ns / 1ps

package vco_macro_pkg;
    typedef enum {STARTS, NEVER_STARTS, STUCK_HIGH} behaviour_t;
endpackage

module vco_macro_model
    import vco_macro_pkg::*;
#(
    parameter realtime DECAY_DELAY  = 20.0,
    parameter realtime ENABLE_DELAY = 1.0
) (
    input  logic en_bias,
    input  logic en_core,
    output logic amp_ok
);

    behaviour_t behaviour   = STARTS;
    realtime    start_delay = 101.0;
    logic       oscillating = 1'b0;
    logic       stuck       = 1'b0;
    logic       lost        = 1'b0;
    logic       detector_on;
    int         generation  = 0;
    int         enable_generation = 0;

    // Choose how the macro answers the next enables. For STUCK_HIGH the delay
    // counts from en_bias, for the others from en_core.
    task automatic configure(input behaviour_t how, input realtime delay);
        behaviour   = how;
        start_delay = delay;
        lost        = 1'b0;
        stuck       = 1'b0;
    endtask

    task automatic lose_amplitude();
        lost = 1'b1;
    endtask

    task automatic restore_amplitude();
        lost = 1'b0;
    endtask

    // Enable the detector with the bias. Its output follows en_bias ENABLE_DELAY late in
    // both directions, so amp_ok never moves on the clock edge that moves en_bias.
    assign #(ENABLE_DELAY) detector_on = en_bias;

    // Start the tank start_delay after en_core, unless the core is switched off first.
    // Each call is forked whole, because Icarus gives a fork inside an automatic task
    // the id of the latest call, which let a start left over from an earlier en_core fire.
    always @(posedge en_core) begin
        generation++;
        fork
            start(generation);
        join_none
    end

    task automatic start(input int id);
        #(start_delay);
        if (id == generation && en_bias === 1'b1 && en_core === 1'b1 && behaviour == STARTS)
            oscillating = 1'b1;
    endtask

    // Let the amplitude decay once the core or its bias is switched off
    always @(negedge en_core or negedge en_bias) begin
        generation++;
        fork
            stop(generation);
        join_none
    end

    task automatic stop(input int id);
        #(DECAY_DELAY);
        if (id == generation)
            oscillating = 1'b0;
    endtask

    // Stick the detector output high start_delay after en_bias. The flag is cleared
    // while the detector output is still held low, so clearing it never moves amp_ok.
    always @(en_bias) begin
        enable_generation++;
        if (en_bias === 1'b1) begin
            stuck = 1'b0;
            fork
                stick(enable_generation);
            join_none
        end
    end

    task automatic stick(input int id);
        #(start_delay);
        if (id == enable_generation && en_bias === 1'b1 && behaviour == STUCK_HIGH)
            stuck = 1'b1;
    endtask

    // Report a dead tank as low while the detector is enabled, and hold amp_ok low while it is not
    assign amp_ok = detector_on === 1'b1 && (stuck || (oscillating && !lost));

endmodule
