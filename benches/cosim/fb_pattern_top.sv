// Logic of the pattern bench: the pointer controller between a column that offers the sixteen
// checkerboard hits and a serialiser that drains the buffer once it has seen it full.
`timescale 1ns / 1ps

// ngspice's Verilator shim reads output bits above bit 31 wrongly, so the outputs are two vectors of
// 17 to 32 bits. Verilator orders the ports of one width class as declared, so the d_cosim instance
// lists to_macro's bits and then to_checks', each from its top bit; make cosim checks that order.
module fb_pattern_top (
    input  logic [17:0] from_bench,   // {rst_n, clk, q[15:0]}
    output logic [21:0] to_macro,     // {ce, we, addr[3:0], d[15:0]}
    output logic [18:0] to_checks     // {full, empty, rd_valid, rd_data[15:0]}
);

    localparam int WIDTH = 16;
    localparam int HITS  = 16;

    logic             rst_n, clk;
    logic [WIDTH-1:0] mem_q;
    logic             wr_req, wr_ready, rd_req, rd_valid, full, empty;
    logic [WIDTH-1:0] wr_data, rd_data;
    logic             mem_ce, mem_we;
    logic [3:0]       mem_addr;
    logic [WIDTH-1:0] mem_d;

    assign {rst_n, clk, mem_q} = from_bench;
    assign to_macro  = {mem_ce, mem_we, mem_addr, mem_d};
    assign to_checks = {full, empty, rd_valid, rd_data};

    // column side: hit k holds bit b = (k + b) mod 2
    logic [4:0] hits_sent;

    assign wr_req  = hits_sent < 5'(HITS);
    assign wr_data = hits_sent[0] ? 16'h5555 : 16'hAAAA;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            hits_sent <= '0;
        else if (wr_req && wr_ready)
            hits_sent <= hits_sent + 5'd1;
    end

    // serialiser: asks from the first full flag until the buffer is empty
    // A refused read is simply asked again, so rd_ready is left open.
    logic draining;

    assign rd_req = (draining || full) && !empty;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            draining <= 1'b0;
        else if (full)
            draining <= 1'b1;
    end

    fb_fifo_ctrl controller (
        .clk      (clk),
        .rst_n    (rst_n),
        .wr_req   (wr_req),
        .wr_data  (wr_data),
        .wr_ready (wr_ready),
        .rd_req   (rd_req),
        .rd_ready (),
        .rd_valid (rd_valid),
        .rd_data  (rd_data),
        .full     (full),
        .empty    (empty),
        .mem_ce   (mem_ce),
        .mem_we   (mem_we),
        .mem_addr (mem_addr),
        .mem_d    (mem_d),
        .mem_q    (mem_q)
    );

endmodule
