// Self-checking bench for the counter against a cycle-count reference model
`timescale 1ns/1ps

module counter_tb;

    localparam real PERIOD = 10.0;
    localparam real STIMULUS_DELAY = 3.0;
    localparam real SAMPLE_LEAD = 1.0;
    localparam int COUNT_RANGE = 256;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [7:0] count;

    counter dut (
        .clk(clk),
        .rst_n(rst_n),
        .count(count)
    );

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    // The model counts clock edges since the last edge that saw reset, and the
    // expected output is that number modulo 256, so it shares no adder with the RTL.
    int edges_since_reset = -1;
    int expected = -1;
    int previous = -1;
    int checks = 0;
    int failures = 0;
    int wraps = 0;
    int mid_count_resets = 0;

    always @(posedge clk) begin
        if (rst_n === 1'b0) begin
            if (edges_since_reset > 0)
                mid_count_resets++;
            edges_since_reset = 0;
        end else if (edges_since_reset >= 0) begin
            edges_since_reset++;
        end
        expected = edges_since_reset < 0 ? -1 : edges_since_reset % COUNT_RANGE;
    end

    // compare just ahead of every rising edge
    always @(posedge clk) begin
        #(PERIOD - SAMPLE_LEAD);
        if (expected >= 0) begin
            checks++;
            if (count !== expected[7:0]) begin
                failures++;
                $display("FAIL time=%0t count=%b expected=%0d", $time, count, expected);
            end
            if (previous == COUNT_RANGE - 1 && expected == 0 && rst_n === 1'b1)
                wraps++;
            previous = expected;
        end
    end

    // stimulus, moved away from the rising edge
    task automatic hold_reset(input logic level, input int cycles);
        repeat (cycles) @(posedge clk);
        #(STIMULUS_DELAY) rst_n = level;
    endtask

    initial begin
        // reset, then count through the 255 to 0 wrap
        hold_reset(1'b1, 3);
        hold_reset(1'b0, 300);

        // reset in mid-count for two edges, then for one
        hold_reset(1'b1, 2);
        hold_reset(1'b0, 37);
        hold_reset(1'b1, 1);

        // once more through the wrap
        repeat (270) @(posedge clk);
        #(PERIOD - SAMPLE_LEAD / 2);
        $display("END checks=%0d failures=%0d wraps=%0d mid_count_resets=%0d", checks, failures, wraps, mid_count_resets);
        $finish;
    end

    initial begin
        #(PERIOD * 1000);
        $display("TIMEOUT at %0t", $time);
        $finish;
    end

endmodule
