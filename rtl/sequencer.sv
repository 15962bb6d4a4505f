// Bit-serial sequencer of the CIM column
`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [63:0] x,
    output logic [15:0] col_in,
    input  logic [7:0]  col_mac,
    output logic [11:0] result,
    output logic        busy,
    output logic        done
);

    // edges since start: 0 presents bit 3, 3 bit 0, 5 ends the MAC
    logic [2:0]  count;
    logic [7:0]  partial;
    logic [11:0] acc;

    // count the edges of a MAC
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            busy  <= 1'b0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (busy) begin
                if (count == 3'd5) begin
                    count <= '0;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                end else
                    count <= count + 3'd1;
            end else if (start)
                busy <= 1'b1;
        end
    end

    // launch bit 3 - count of every activation, low outside the four bits
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            col_in <= '0;
        else
            for (int row = 0; row < 16; row++)
                col_in[row] <= busy && count <= 3'd3 && x[4 * row + 3 - count[1:0]];
    end

    // capture the column's sum on every edge
    // No enable, so col_mac reaches the flip-flops without a multiplexer.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            partial <= '0;
        else
            partial <= col_mac;
    end

    // shift-accumulate the captured sums one edge later
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            acc <= '0;
        else if (busy && count >= 3'd2)
            acc <= (count == 3'd2) ? 12'(partial) : {acc[10:0], 1'b0} + 12'(partial);
    end

    assign result = acc;

endmodule
