// ----------------------------------------------------------------------------
// sequencer_tb.sv   sequencer against a reference model, random EN
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

module sequencer_tb;

    localparam int EPISODES = 1000;
    localparam int GLITCHES = 500;
    localparam int SHOWN    = 10;

    logic clk = 1'b0;
    logic en  = 1'bx;
    wire  on;
    wire  rst;
    wire  ready;

    int unsigned seed;
    int          failures = 0;
    int          checks   = 0;
    int          drops [4] = '{0, 0, 0, 0};

    sequencer dut (.clk(clk), .en(en), .on(on), .rst(rst), .ready(ready));

`include "sequencer_counts.svh"

    // ========================================================================
    // Reference model
    // ========================================================================
    // One saturating count of the CLK edges seen with EN high, cleared at
    // once by EN low. Every output follows from that count alone.

    int edges_seen = 0;

    always @(posedge clk or negedge en)
        if (!en)
            edges_seen <= 0;
        else if (edges_seen < READY_EDGE)
            edges_seen <= edges_seen + 1;

    function automatic int model_state(int edges);
        if (edges < HOLD_EDGE)   return 0;
        if (edges < SETTLE_EDGE) return 1;
        if (edges < READY_EDGE)  return 2;
        return 3;
    endfunction

    function automatic logic [2:0] model_outputs(int edges);
        case (model_state(edges))
            0:       return 3'b010;
            1:       return 3'b110;
            2:       return 3'b100;
            default: return 3'b101;
        endcase
    endfunction

    // ========================================================================
    // Comparison
    // ========================================================================

    task automatic compare(string where);
        logic [2:0] expected;
        expected = model_outputs(edges_seen);
        checks++;
        if ({on, rst, ready} !== expected) begin
            failures++;
            if (failures <= SHOWN)
                $display("fail: %s at %0.1f ns: on rst ready = %b, model %b (edge %0d)",
                         where, $realtime, {on, rst, ready}, expected, edges_seen);
        end
    endtask

    // Every clock, half a period after the active edge
    always @(negedge clk) compare("clock");

    // EN low clears the outputs without a clock
    always @(negedge en) begin
        #0.5;
        compare("EN fall");
    end

    // ========================================================================
    // Stimulus
    // ========================================================================

    task automatic wait_edges(int count);
        repeat (count) @(posedge clk);
    endtask

    // The clock in the chosen state at which EN is dropped
    function automatic int drop_edge(int state);
        case (state)
            0:       return pick(0, HOLD_EDGE - 1);
            1:       return pick(HOLD_EDGE, SETTLE_EDGE - 1);
            2:       return pick(SETTLE_EDGE, READY_EDGE - 1);
            default: return pick(READY_EDGE, READY_EDGE + 12);
        endcase
    endfunction

    // ========================================================================
    // Exact counts
    // ========================================================================
    // Directed, with EN raised at several points of the period. The edge
    // numbers and the delay to READY are measured here without the model.

    task automatic count_test(int unsigned offset);
        int      on_edge;
        int      release_edge;
        int      ready_edge;
        realtime raised;
        realtime ready_time;

        en = 1'b0;
        wait_edges(3);
        @(posedge clk);
        #(offset);
        en = 1'b1;
        raised = $realtime;
        edges_to_ready(READY_EDGE + 3, on_edge, release_edge, ready_edge, ready_time);

        if (ready_edge != 0 && (ready_time - raised < (READY_EDGE - 1) * PERIOD
                                || ready_time - raised > READY_EDGE * PERIOD)) begin
            failures++;
            $display("fail: READY %0.1f ns after EN, outside %0.1f to %0.1f ns", ready_time - raised,
                     (READY_EDGE - 1) * PERIOD, READY_EDGE * PERIOD);
        end
        if (on_edge != HOLD_EDGE || release_edge != SETTLE_EDGE || ready_edge != READY_EDGE) begin
            failures++;
            $display("fail: EN at +%0d ns: ON at edge %0d, RST released at %0d, READY at %0d",
                     offset, on_edge, release_edge, ready_edge);
        end
    endtask

    // ========================================================================
    // Random EN
    // ========================================================================

    task automatic episode();
        int          state;
        int          edges;
        int unsigned raised;

        wait_edges(pick(1, 4));
        raised = pick(1, 498);
        #(raised);
        en = 1'b1;

        state = pick(0, 3);
        drops[state]++;
        edges = drop_edge(state);
        if (edges == 0) begin
            #(pick(1, 499 - raised));
        end else begin
            wait_edges(edges);
            #(pick(1, 499));
        end
        en = 1'b0;
    endtask

    // A low pulse shorter than a clock while EN is high, or a high pulse
    // while EN is low; a high pulse may or may not hold over a rising edge.
    task automatic glitch();
        int unsigned start;
        int unsigned width;

        wait_edges(1);
        #(pick(1, 499));
        en = pick(0, 1);

        wait_edges(pick(1, READY_EDGE + 4));
        start = pick(1, 498);
        width = pick(1, 499 - start);
        if (pick(0, 1) == 1)
            width = pick(1, 499);
        if ((start + width) % 500 == 0)
            width = width - 1;

        #(start);
        en = ~en;
        #(width);
        en = ~en;

        wait_edges(pick(1, 6));
        #(pick(1, 499));
        en = 1'b0;
    endtask

    // ========================================================================
    // Run
    // ========================================================================

    initial begin
        if (!$value$plusargs("seed=%d", seed)) begin
            $display("fail: no +seed= given");
            $finish(0);
        end
        $display("seed = %0d", seed);
        void'($urandom(seed));

        // EN starts unknown and falls, because the clock is gated off while
        // EN is low and only EN's fall clears the RTL's registers
        #0.1;
        en = 1'b0;

        count_test(1);
        count_test(120);
        count_test(249);
        count_test(251);
        count_test(380);
        count_test(499);

        repeat (EPISODES) episode();
        repeat (GLITCHES) glitch();
        wait_edges(2);

        foreach (drops[state])
            if (drops[state] == 0) begin
                failures++;
                $display("fail: EN never dropped in state %0d", state);
            end

        $display("drops_off = %0d", drops[0]);
        $display("drops_hold = %0d", drops[1]);
        $display("drops_settle = %0d", drops[2]);
        $display("drops_ready = %0d", drops[3]);
        report_gated_clock();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("end of sequencer_tb");
        $finish(0);
    end

endmodule
