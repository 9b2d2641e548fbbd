// ----------------------------------------------------------------------------
// sequencer_cosim.v   sequencer netlist as an ngspice d_cosim image
// ----------------------------------------------------------------------------
// ngspice hands its times to Icarus in the design's finest time precision.
// The netlist carries no timescale, so the wrapper sets one, and it holds for
// the netlist compiled after it.

`timescale 1ns / 1ps

// d_cosim takes the ports in this order: [clk en] in, [on rst ready] out
module sequencer_cosim (
    input  wire clk,
    input  wire en,
    output wire on,
    output wire rst,
    output wire ready
);

    sequencer core (
        .clk   (clk),
        .en    (en),
        .on    (on),
        .rst   (rst),
        .ready (ready)
    );

endmodule
