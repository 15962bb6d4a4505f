// Sequencer inside the transistor column bench
`timescale 1ns / 1ps

module column_cosim (
    input  logic [10:0] pins_in,
    output logic [29:0] pins_out
);

    logic        clk, rst_n, start;
    logic [7:0]  col_mac;
    logic [15:0] col_in;
    logic [11:0] result;
    logic        busy, done;

    logic [63:0] x;

    assign {clk, rst_n, start, col_mac} = pins_in;
    assign pins_out = {col_in, result, busy, done};

    // take the activations from the deck
    // A missing argument leaves x unknown, so the result cannot pass.
    initial begin
        if (!$value$plusargs("x=%h", x)) begin
            $display("column_cosim: no +x argument");
            x = 'x;
        end
    end

    sequencer core (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .x(x),
        .col_in(col_in),
        .col_mac(col_mac),
        .result(result),
        .busy(busy),
        .done(done)
    );

endmodule
