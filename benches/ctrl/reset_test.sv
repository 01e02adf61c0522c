// Reset test of fb_fifo_ctrl: counts output bits at x or z in and after reset
`timescale 1ns / 1ps

module reset_test;

    localparam int PERIOD = 20;

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b1;
    logic        wr_req  = 1'b0;
    logic        rd_req  = 1'b0;
    logic [15:0] wr_data = 16'h0000;
    // The macro's Q latches hold no known word until the first read, so Q stays unknown here.
    logic [15:0] mem_q   = 'x;

    logic        wr_ready, rd_ready, rd_valid, full, empty, mem_ce, mem_we;
    logic [15:0] rd_data, mem_d;
    logic [3:0]  mem_addr;

    fb_fifo_ctrl dut (.*);

    wire [42:0] outputs = {wr_ready, rd_ready, rd_valid, rd_data, full, empty,
                           mem_ce, mem_we, mem_addr, mem_d};

    int unknown_before_reset = 0;
    int unknown_outputs      = 0;
    int checked_bits         = 0;

    always #(PERIOD / 2) clk = ~clk;

    function automatic int count_unknown(input logic [42:0] bits);
        int count = 0;
        for (int i = 0; i < $bits(bits); i++)
            count += $isunknown(bits[i]);
        return count;
    endfunction

    task automatic check(input string when);
        int count = count_unknown(outputs);
        if (count != 0)
            $display("%0t: %0d output bits unknown %s: %b", $time, count, when, outputs);
        unknown_outputs += count;
        checked_bits    += $bits(outputs);
    endtask

    initial begin
        // power-up: the flops hold x while the clock runs
        repeat (2) @(posedge clk);
        #1 unknown_before_reset = count_unknown(outputs);

        // asynchronous assertion, away from any edge
        @(negedge clk) #3 rst_n = 1'b0;
        #1 check("just after reset was asserted");
        repeat (3) begin
            @(posedge clk) #1 check("in reset");
        end

        // release, then idle cycles before any request
        @(negedge clk) rst_n = 1'b1;
        #1 check("just after reset was released");
        repeat (4) begin
            @(posedge clk) #1 check("after reset, no request");
        end

        $display("unknown_before_reset = %0d", unknown_before_reset);
        $display("output_bits_checked = %0d", checked_bits);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
