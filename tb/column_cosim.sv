// Sequencer inside the transistor column bench
`timescale 1ns / 1ps

module column_cosim (
    input  logic [10:0] pins_in,
    output logic [29:0] pins_out
);

    logic        clk, rst_n, start;
    logic [7:0]  col_mac, col_mac_late;
    logic [15:0] col_in, col_in_late;
    logic [11:0] result;
    logic        busy, done;

    logic [63:0] x;
    integer      launch_ps, capture_ps;

    assign {clk, rst_n, start, col_mac} = pins_in;
    assign pins_out = {col_in_late, result, busy, done};

    // take the activations and delays from the deck
    // A missing argument leaves x unknown, so the result cannot pass.
    initial begin
        col_in_late = '0;
        col_mac_late = '0;
        if (!$value$plusargs("x=%h", x)) begin
            $display("column_cosim: no +x argument");
            x = 'x;
        end
        if (!$value$plusargs("launch_ps=%d", launch_ps) || !$value$plusargs("capture_ps=%d", capture_ps)) begin
            $display("column_cosim: no +launch_ps or +capture_ps argument");
            x = 'x;
        end
    end

    // delay col_in by the launch and col_mac by the capture time
    // Both are transport delays, so a late MAC pulse still reaches the accumulator.
    always @(col_in) col_in_late <= #(launch_ps * 1ps) col_in;
    always @(col_mac) col_mac_late <= #(capture_ps * 1ps) col_mac;

    sequencer core (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .x(x),
        .col_in(col_in),
        .col_mac(col_mac_late),
        .result(result),
        .busy(busy),
        .done(done)
    );

endmodule
