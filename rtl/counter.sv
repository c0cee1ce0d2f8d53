// Eight-bit synchronous up-counter, the aggressor beside the reference.
// It counts on every rising clock edge and wraps from 255 to 0, so every bit
// toggles once in 256 cycles. Reset is active low and synchronous: with the
// clock held still, a state preset in simulation survives while reset is asserted.
module counter (
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] count
);

    always_ff @(posedge clk) begin
        if (!rst_n)
            count <= 8'd0;
        else
            count <= count + 8'd1;
    end

endmodule
