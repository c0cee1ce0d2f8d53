// Reset test: no output bit may be unknown once reset has been seen on a clock edge
`timescale 1ns/1ps

module counter_reset_tb;

    localparam real PERIOD = 10.0;
    localparam real STIMULUS_DELAY = 3.0;
    localparam real SAMPLE_LEAD = 1.0;
    localparam int CYCLES_AFTER_RESET = 40;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [7:0] count;

    counter dut (
        .clk(clk),
        .rst_n(rst_n),
        .count(count)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic int unknown_bits(input logic [7:0] value);
        int total = 0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                total++;
        return total;
    endfunction

    int unknown_before_reset = 0;
    int unknown_outputs = 0;
    int samples = 0;

    initial begin
        // Reset is held for a single rising edge only, because the flip-flops start
        // unknown and that one edge has to clear all eight of them.
        #(PERIOD / 2 - SAMPLE_LEAD);
        unknown_before_reset = unknown_bits(count);
        @(posedge clk);
        #(STIMULUS_DELAY) rst_n = 1'b1;

        // every bit known at every sample, while counting
        repeat (CYCLES_AFTER_RESET) begin
            @(posedge clk);
            #(PERIOD - SAMPLE_LEAD);
            samples++;
            if (unknown_bits(count) > 0) begin
                unknown_outputs += unknown_bits(count);
                $display("UNKNOWN time=%0t count=%b", $time, count);
            end
        end

        $display("END samples=%0d unknown_outputs=%0d unknown_before_reset=%0d", samples, unknown_outputs, unknown_before_reset);
        $finish;
    end

    initial begin
        #(PERIOD * 100);
        $display("TIMEOUT at %0t", $time);
        $finish;
    end

endmodule
