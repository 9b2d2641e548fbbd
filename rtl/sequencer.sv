// ----------------------------------------------------------------------------
// sequencer.sv   enable synchroniser and power-up sequence
// ----------------------------------------------------------------------------

module sequencer (
    input  logic clk,
    input  logic en,
    output logic on,
    output logic rst,
    output logic ready
);

    // Gray-coded, so each step flips one bit and the output decode cannot glitch
    typedef enum logic [1:0] {
        OFF    = 2'b00,
        HOLD   = 2'b01,
        SETTLE = 2'b11,
        READY  = 2'b10
    } state_t;

    localparam int HOLD_CLOCKS   = 8;
    localparam int SETTLE_CLOCKS = 28;

    logic       clock_enable;
    logic       clk_gated;
    logic       enable_meta;
    logic       enable_sync;
    state_t     state;
    state_t     state_next;
    logic [4:0] count;
    logic [4:0] count_next;

    // ========================================================================
    // Clock gate
    // ========================================================================
    // Every flip-flop runs on clk_gated, which stops in power-down and once
    // READY is reached, so the flip-flops draw no clock power while idle.
    //
    // EN is asynchronous, so its rise can reach the gate's latch at a rising
    // CLK edge and give a runt or late clk_gated edge just as the clear is
    // released. At that instant every flip-flop but enable_meta has D equal
    // to Q, because enable_sync's D is the cleared enable_meta and the state
    // register and counter hold OFF and 0 while enable_sync is low. Neither a
    // runt edge nor a recovery violation can change them. enable_meta can go
    // metastable, and has a whole period to settle before the second stage
    // samples it. A slow runt edge could let enable_sync take enable_meta's
    // new value at once, which only starts the same sequence one clock early,
    // from OFF to its Gray neighbour HOLD. The gate closes on READY
    // synchronously, and EN low clears every flip-flop whatever the clock
    // does.

    assign clock_enable = en && (state != READY);

    sg13g2_lgcp_1 clock_gate (
        .GCLK (clk_gated),
        .CLK  (clk),
        .GATE (clock_enable)
    );

    // ========================================================================
    // Enable synchroniser
    // ========================================================================
    // EN low clears every flip-flop at once. Only the release is synchronised,
    // and the state register and counter hold their reset values until
    // enable_sync rises, so their own release needs no recovery margin.

    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    // ========================================================================
    // State register and counter
    // ========================================================================

    always_comb begin
        state_next = state;
        count_next = count + 5'd1;

        case (state)
            OFF: begin
                count_next = '0;
                if (enable_sync)
                    state_next = HOLD;
            end

            HOLD:
                if (count == 5'(HOLD_CLOCKS - 1)) begin
                    state_next = SETTLE;
                    count_next = '0;
                end

            SETTLE:
                if (count == 5'(SETTLE_CLOCKS - 1)) begin
                    state_next = READY;
                    count_next = '0;
                end

            READY:
                count_next = '0;

            default: begin
                state_next = OFF;
                count_next = '0;
            end
        endcase
    end

    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) begin
            state <= OFF;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    // ========================================================================
    // Outputs
    // ========================================================================
    // Decoded from the state register alone.

    assign on    = (state != OFF);
    assign rst   = (state == OFF) || (state == HOLD);
    assign ready = (state == READY);

endmodule
