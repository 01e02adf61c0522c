// Pointer controller of the FLARE-BANK hit buffer: a 16-word FIFO around the single-port macro.
// The column side writes hits and the serialiser reads them, with at most one macro access a cycle.
// A write and a read requested in the same cycle go to the write, so the column never stalls while
// there is room; the refused read sees rd_ready low and asks again. The macro takes CE, WE, A and D
// at the edge after a request is accepted and its Q is taken one edge later, so rd_valid follows
// an accepted read by two cycles.
`timescale 1ns / 1ps

module fb_fifo_ctrl #(
    parameter int WIDTH     = 16,
    parameter int ADDR_BITS = 4
) (
    input  logic                 clk,
    input  logic                 rst_n,

    // column side
    input  logic                 wr_req,
    input  logic [WIDTH-1:0]     wr_data,
    output logic                 wr_ready,

    // serialiser side
    input  logic                 rd_req,
    output logic                 rd_ready,
    output logic                 rd_valid,
    output logic [WIDTH-1:0]     rd_data,

    output logic                 full,
    output logic                 empty,

    // macro pins
    output logic                 mem_ce,
    output logic                 mem_we,
    output logic [ADDR_BITS-1:0] mem_addr,
    output logic [WIDTH-1:0]     mem_d,
    input  logic [WIDTH-1:0]     mem_q
);

    logic [ADDR_BITS:0] wr_ptr, rd_ptr;
    logic [ADDR_BITS:0] wr_ptr_next, rd_ptr_next;
    logic               write_accept, read_accept;
    logic               read_returning;

    // handshake, write first
    assign wr_ready     = !full;
    assign rd_ready     = !empty && !(wr_req && wr_ready);
    assign write_accept = wr_req && wr_ready;
    assign read_accept  = rd_req && rd_ready;

    // pointers and flags
    // The pointers carry one bit more than the address, so equal addresses tell full from empty.
    assign wr_ptr_next = wr_ptr + {{ADDR_BITS{1'b0}}, write_accept};
    assign rd_ptr_next = rd_ptr + {{ADDR_BITS{1'b0}}, read_accept};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wr_ptr <= '0;
            rd_ptr <= '0;
            full   <= 1'b0;
            empty  <= 1'b1;
        end else begin
            wr_ptr <= wr_ptr_next;
            rd_ptr <= rd_ptr_next;
            full   <= (wr_ptr_next[ADDR_BITS] != rd_ptr_next[ADDR_BITS])
                   && (wr_ptr_next[ADDR_BITS-1:0] == rd_ptr_next[ADDR_BITS-1:0]);
            empty  <= wr_ptr_next == rd_ptr_next;
        end
    end

    // macro access
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mem_ce   <= 1'b0;
            mem_we   <= 1'b0;
            mem_addr <= '0;
            mem_d    <= '0;
        end else begin
            mem_ce <= write_accept || read_accept;
            mem_we <= write_accept;
            if (write_accept) begin
                mem_addr <= wr_ptr[ADDR_BITS-1:0];
                mem_d    <= wr_data;
            end else if (read_accept) begin
                mem_addr <= rd_ptr[ADDR_BITS-1:0];
            end
        end
    end

    // read data
    // The macro reads at the edge after mem_ce, and Q settles within its 5 ns access time, so Q is
    // taken at the edge after that.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_returning <= 1'b0;
            rd_valid       <= 1'b0;
            rd_data        <= '0;
        end else begin
            read_returning <= mem_ce && !mem_we;
            rd_valid       <= read_returning;
            if (read_returning)
                rd_data <= mem_q;
        end
    end

endmodule
