// ----------------------------------------------------------------------------
// sequencer_counts.svh   sequence counts and clock shared by the benches
// ----------------------------------------------------------------------------
// Included inside a bench module that declares clk, en, on, rst, ready, seed
// and failures, and names its sequencer instance dut.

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

    // ========================================================================
    // Gated clock
    // ========================================================================
    // Rising edges of the sequencer's gated clock while EN is low or once
    // READY is high, where the gate must hold it low. EN and READY are read
    // 0.5 ns late, so that READY rising at an edge does not count that edge.
    // The benches never move EN within 1 ns of a CLK edge. A step to X
    // counts as an edge too.

    int  gated_edges_off   = 0;
    int  gated_edges_ready = 0;
    wire en_before;
    wire ready_before;

    assign #0.5 en_before    = en;
    assign #0.5 ready_before = ready;

    always @(posedge dut.clk_gated) begin
        if (en_before !== 1'b1) begin
            gated_edges_off++;
            if (gated_edges_off <= 3)
                $display("fail: gated clock rose at %0.1f ns with EN low", $realtime);
        end else if (ready_before !== 1'b0) begin
            gated_edges_ready++;
            if (gated_edges_ready <= 3)
                $display("fail: gated clock rose at %0.1f ns after READY", $realtime);
        end
    end

    task automatic report_gated_clock();
        failures += gated_edges_off + gated_edges_ready;
        $display("gated_edges_off = %0d", gated_edges_off);
        $display("gated_edges_ready = %0d", gated_edges_ready);
    endtask
