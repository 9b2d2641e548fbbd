// ----------------------------------------------------------------------------
// sequencer_reset_tb.sv   sequencer from random or unknown flip-flop states
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

module sequencer_reset_tb;

    localparam int SHOWN = 10;

    logic clk = 1'b0;
    logic en  = 1'bx;
    wire  on;
    wire  rst;
    wire  ready;

    int unsigned seed;
    bit          unknown_start;
    bit          watching = 1'b0;
    int          failures = 0;
    int          unknowns = 0;
    int          checks   = 0;

    sequencer dut (.clk(clk), .en(en), .on(on), .rst(rst), .ready(ready));

`include "sequencer_counts.svh"

    // ========================================================================
    // Start state
    // ========================================================================
    // EN is unknown at time 0 and low from 0.1 ns on, as the interface
    // requires while VDDD ramps, so the asynchronous clear is what must act.
    // The RTL's registers are given random or unknown values at time 0. The
    // kit's cell models keep their state in primitives, which cannot be
    // given a value, so the netlist starts with every flip-flop at X.

    task automatic start_state();
`ifndef NETLIST
        logic [1:0] state;
        logic [4:0] count;
        logic       meta;
        logic       sync;

        if (unknown_start) begin
            state = 'x;
            count = 'x;
            meta  = 1'bx;
            sync  = 1'bx;
        end else begin
            state = 2'(pick(0, 3));
            count = 5'(pick(0, 31));
            meta  = 1'(pick(0, 1));
            sync  = 1'(pick(0, 1));
        end
        // Bit by bit, because Icarus takes no cast to the RTL's enum type
        dut.state[0]    = state[0];
        dut.state[1]    = state[1];
        dut.count       = count;
        dut.enable_meta = meta;
        dut.enable_sync = sync;
        if (unknown_start)
            $display("start_unknown = 1");
        else
            $display("start_state = %0d", {meta, sync, state, count});
`else
        $display("start_unknown = 1");
`endif
    endtask

    // ========================================================================
    // Unknown outputs
    // ========================================================================
    // Counted from 0.5 ns after EN falls, well before the first CLK edge, at
    // every sampled instant and at every change of an output.

    // Icarus 13 gives $isunknown of a known concatenation as 1, so an X or Z
    // is found by the reduction XOR instead.
    task automatic sample(string where);
        checks++;
        if (^{on, rst, ready} === 1'bx) begin
            unknowns++;
            if (unknowns <= SHOWN)
                $display("unknown: %s at %0.1f ns: on rst ready = %b", where, $realtime,
                         {on, rst, ready});
        end
    endtask

    always @(on or rst or ready)
        if (watching)
            sample("output change");

    always @(negedge clk)
        if (watching)
            sample("clock");

    task automatic expect_outputs(logic [2:0] expected, string where);
        if ({on, rst, ready} !== expected) begin
            failures++;
            if (failures <= SHOWN)
                $display("fail: %s at %0.1f ns: on rst ready = %b, expected %b", where,
                         $realtime, {on, rst, ready}, expected);
        end
    endtask

    // ========================================================================
    // Wake-up after the reset
    // ========================================================================

    task automatic wake_up();
        int      on_edge;
        int      release_edge;
        int      ready_edge;
        realtime ready_time;

        // Off the next rising edge, so the first edge counted is the first that sees EN
        #(pick(1, 498));
        en = 1'b1;
        edges_to_ready(READY_EDGE + 4, on_edge, release_edge, ready_edge, ready_time);
        if (on_edge != HOLD_EDGE || release_edge != SETTLE_EDGE || ready_edge != READY_EDGE) begin
            failures++;
            $display("fail: ON at edge %0d, RST released at %0d, READY at %0d",
                     on_edge, release_edge, ready_edge);
        end
        expect_outputs(3'b101, "READY held");
    endtask

    // ========================================================================
    // Run
    // ========================================================================

    initial begin
        if (!$value$plusargs("seed=%d", seed)) begin
            $display("fail: no +seed= given");
            $finish(0);
        end
        unknown_start = $test$plusargs("unknown");
        $display("seed = %0d", seed);
        void'($urandom(seed));
        start_state();

        #0.1;
        en = 1'b0;
        #0.5;
        watching = 1'b1;
        sample("reset");
        expect_outputs(3'b010, "reset");

        @(posedge clk);
        #1;
        expect_outputs(3'b010, "first edge");

        // EN still low for a few clocks
        repeat (pick(1, 6)) begin
            @(posedge clk);
            #1;
            expect_outputs(3'b010, "EN low");
        end

        wake_up();

        // Dropped and raised again
        #(pick(1, 498));
        en = 1'b0;
        #0.5;
        expect_outputs(3'b010, "EN fall");
        repeat (pick(1, 3)) @(posedge clk);
        wake_up();

        sample("end");
        report_gated_clock();
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        $display("end of sequencer_reset_tb");
        $finish(0);
    end

endmodule
