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

    // Gray count of the bit on col_in: 00 is bit 3, then 01, 11 and 10 (bit 0)
    localparam logic [1:0] BIT3 = 2'b00;
    localparam logic [1:0] BIT2 = 2'b01;
    localparam logic [1:0] BIT1 = 2'b11;
    localparam logic [1:0] BIT0 = 2'b10;

    // keep the Gray code as it is written, two flip-flops
    (* fsm_encoding = "none" *) logic [1:0] step;
    logic [11:0] acc;

    // select bit k of every activation, low while idle
    // col_in is not registered, so the Gray count keeps it to one change a bit.
    always_comb begin
        for (int row = 0; row < 16; row++) begin
            case (step)
                BIT3:    col_in[row] = busy & x[4 * row + 3];
                BIT2:    col_in[row] = busy & x[4 * row + 2];
                BIT1:    col_in[row] = busy & x[4 * row + 1];
                default: col_in[row] = busy & x[4 * row];
            endcase
        end
    end

    // step through the bits and shift-accumulate the partial sums
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= BIT3;
            acc  <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (busy) begin
                acc <= (step == BIT3) ? {4'b0, col_mac} : {acc[10:0], 1'b0} + 12'(col_mac);
                case (step)
                    BIT3:    step <= BIT2;
                    BIT2:    step <= BIT1;
                    BIT1:    step <= BIT0;
                    default: begin
                        step <= BIT3;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                endcase
            end else if (start) begin
                busy <= 1'b1;
            end
        end
    end

    assign result = acc;

endmodule
