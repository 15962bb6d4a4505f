// Behavioural model of the CIM column
`timescale 1ns / 1ps

module column_model #(
    parameter real MAC_DELAY   = 3.0,
    parameter real WRITE_DELAY = 1.0,
    parameter real READ_DELAY  = 2.0
) (
    input  logic [15:0] IN,
    output logic [7:0]  MAC,
    input  logic        CLK,
    input  logic [3:0]  A,
    input  logic        WE,
    input  logic [3:0]  D,
    output logic [3:0]  Q,
    input  logic        start,
    input  logic        busy
);

    logic [63:0] weights;
    logic [7:0]  sum;
    int          violations = 0;

    // sum the row products
    // Multiply rather than select, so that an unknown IN makes MAC unknown.
    always_comb begin
        sum = '0;
        for (int row = 0; row < 16; row++)
            sum = sum + IN[row] * weights[4 * row +: 4];
    end

    assign #(MAC_DELAY) MAC = sum;

    // write or read the addressed row
    always @(posedge CLK) begin
        if (WE === 1'b1)
            weights[4 * A +: 4] <= #(WRITE_DELAY) D;
        else
            Q <= #(READ_DELAY) weights[4 * A +: 4];
    end

    // flag a write at the start edge or while busy
    always @(posedge CLK) begin
        if (WE !== 1'b0 && (busy === 1'b1 || start === 1'b1)) begin
            violations++;
            if (busy === 1'b1)
                $display("%t column: write to row %0d while busy", $realtime, A);
            else
                $display("%t column: write to row %0d at the start edge", $realtime, A);
        end
    end

endmodule
