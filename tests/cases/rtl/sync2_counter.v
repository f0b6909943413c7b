// NOTCH proof design (written for this project).
// sync2: plain two-stage synchronizer, two flops on clk, async input.
// sync2_counter: sync2 feeding the enable of a 4-bit counter with a
// synchronous reset (so every flop maps to a plain D flop, dfxtp).
module sync2 (
    input  wire clk,
    input  wire async_in,
    output wire sync_out
);
    reg s1, s2;
    always @(posedge clk) begin
        s1 <= async_in;
        s2 <= s1;
    end
    assign sync_out = s2;
endmodule

module sync2_counter (
    input  wire       clk,
    input  wire       rst,      // synchronous, active high
    input  wire       async_in,
    output reg  [3:0] count
);
    wire en;
    sync2 u_sync (.clk(clk), .async_in(async_in), .sync_out(en));
    always @(posedge clk) begin
        if (rst)
            count <= 4'd0;
        else if (en)
            count <= count + 4'd1;
    end
endmodule
