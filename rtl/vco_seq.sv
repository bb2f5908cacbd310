// VCO power-up sequencer

module vco_seq #(
    parameter int N_BIAS   = 12,
    parameter int N_SETTLE = 4,
    parameter int N_READY  = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic amp_ok,
    output logic en_bias,
    output logic settle,
    output logic en_core,
    output logic ready
);

    localparam int PHASE_END   = N_BIAS + N_SETTLE;
    localparam int PHASE_W     = $clog2(PHASE_END + 1);
    localparam int HIGH_W      = $clog2(N_READY + 1);
    localparam int STALE_EDGES = 2;
    localparam int STALE_W     = $clog2(STALE_EDGES + 1);

    logic [1:0]         en_sync;
    logic [1:0]         amp_sync;
    logic               en_s;
    logic               amp_s;
    logic [PHASE_W-1:0] phase;
    logic [HIGH_W-1:0]  high_count;
    logic [STALE_W-1:0] enabled_edges;
    logic               seen_low;
    logic [1:0]         core_pipe;
    logic               core_s;

    // Synchronise the asynchronous inputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync  <= '0;
            amp_sync <= '0;
        end else begin
            en_sync  <= {en_sync[0], en};
            amp_sync <= {amp_sync[0], amp_ok};
        end
    end

    assign en_s  = en_sync[1];
    assign amp_s = amp_sync[1];
    assign core_s = core_pipe[1];

    // Step through bias, core and settle phases
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= '0;
            en_bias <= 1'b0;
            settle  <= 1'b0;
            en_core <= 1'b0;
        end else if (!en_s) begin
            phase   <= '0;
            en_bias <= 1'b0;
            settle  <= 1'b0;
            en_core <= 1'b0;
        end else begin
            en_bias <= 1'b1;
            if (!en_bias) begin
                settle <= 1'b1;
            end else begin
                if (phase != PHASE_W'(PHASE_END))
                    phase <= phase + 1'b1;
                if (phase == PHASE_W'(N_BIAS - 1))
                    en_core <= 1'b1;
                if (phase == PHASE_W'(PHASE_END - 1))
                    settle <= 1'b0;
            end
        end
    end

    // Watch amp_ok from the moment the detector is enabled with the bias, while
    // the core is still off, so that a detector stuck high never raises ready
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enabled_edges <= '0;
            seen_low   <= 1'b0;
            high_count <= '0;
            ready      <= 1'b0;
            core_pipe  <= '0;
        end else if (!en_s || !en_bias) begin
            enabled_edges <= '0;
            seen_low   <= 1'b0;
            high_count <= '0;
            ready      <= 1'b0;
            core_pipe  <= '0;
        end else begin
            // Delay en_core like amp_ok, so that each flag sample is judged against the core's state when it was taken
            core_pipe <= {core_pipe[0], en_core};

            // Ignore amp_ok on the first two edges with en_bias high, because the two
            // synchroniser flops still hold samples taken before the detector was enabled.
            if (enabled_edges != STALE_W'(STALE_EDGES))
                enabled_edges <= enabled_edges + 1'b1;
            // Before en_core the flag must stay low, so that a detector that sticks high
            // at any time in the bias phase clears the low it was seen at
            if (enabled_edges == STALE_W'(STALE_EDGES)) begin
                if (!amp_s)
                    seen_low <= 1'b1;
                else if (!core_s)
                    seen_low <= 1'b0;
            end

            if (!amp_s || !seen_low || !core_s)
                high_count <= '0;
            else if (high_count != HIGH_W'(N_READY))
                high_count <= high_count + 1'b1;

            // Drop ready with the amplitude and raise it again after N_READY high cycles
            if (!amp_s)
                ready <= 1'b0;
            else if (seen_low && !settle && high_count == HIGH_W'(N_READY))
                ready <= 1'b1;
        end
    end

endmodule
