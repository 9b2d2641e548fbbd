// ----------------------------------------------------------------------------
// sequencer_counts.svh   sequence counts and clock shared by the benches
// ----------------------------------------------------------------------------
// Included inside a bench module that declares clk, en, on, rst, ready and
// seed.

    localparam real PERIOD        = 500.0;
    localparam int  SYNC_EDGES    = 2;
    localparam int  HOLD_CLOCKS   = 8;
    localparam int  SETTLE_CLOCKS = 28;

    // Rising CLK edges, counted from the first one that sees EN high, at
    // which each state is entered
    localparam int HOLD_EDGE   = SYNC_EDGES + 1;
    localparam int SETTLE_EDGE = HOLD_EDGE + HOLD_CLOCKS;
    localparam int READY_EDGE  = SETTLE_EDGE + SETTLE_CLOCKS;

    always #(PERIOD / 2) clk = ~clk;

    function automatic int unsigned pick(int unsigned low, int unsigned high);
        return low + ($urandom(seed) % (high - low + 1));
    endfunction

    // ========================================================================
    // Edges to READY
    // ========================================================================
    // Counts rising CLK edges from the call, which must come just after EN
    // rises and off a clock edge, and notes the edge at which ON rises, RST
    // falls and READY rises. Measured without any reference model.

    task automatic edges_to_ready(input int last, output int on_edge, output int release_edge,
                                  output int ready_edge, output realtime ready_time);
        on_edge = 0;
        release_edge = 0;
        ready_edge = 0;
        ready_time = 0;
        for (int edge_number = 1; edge_number <= last; edge_number++) begin
            @(posedge clk);
            ready_time = ready_edge ? ready_time : $realtime;
            #1;
            if (on === 1'b1 && on_edge == 0) on_edge = edge_number;
            if (rst === 1'b0 && release_edge == 0) release_edge = edge_number;
            if (ready === 1'b1 && ready_edge == 0) ready_edge = edge_number;
        end
    endtask
