// Sequencer testbench
`timescale 1ns / 1ps

module sequencer_bench;

    localparam real PERIOD           = 4.4;
    localparam real MAC_DELAY        = 3.70;
    localparam int  MACS             = 200;
    localparam int  START_WRITE_MAC  = 100;
    localparam int  BUSY_WRITE_MAC   = 150;
    localparam int  DETAIL_LIMIT     = 20;
    localparam int  TIMEOUT_CYCLES   = 5000;
    localparam int  SEED             = 1;

    logic        clk           = 1'b0;
    logic        clock_running = 1'b0;
    logic        rst_n         = 1'b1;
    logic        start         = 1'bx;
    logic [63:0] x             = 'x;
    logic [15:0] col_in;
    logic [7:0]  col_mac;
    logic [11:0] result;
    logic        busy;
    logic        done;

    logic [3:0]  address      = '0;
    logic        write_enable = 1'b0;
    logic [3:0]  data         = '0;
    logic [3:0]  q;

    int failures            = 0;
    int unknown_outputs     = 0;
    int seed                = SEED;
    int expected_violations = 0;
    int violations_driven   = 0;

    // count the cases reached
    int results_checked   = 0;
    int full_scale        = 0;
    int back_to_back      = 0;
    int prestart_writes   = 0;
    int idle_writes       = 0;
    int busy_reads        = 0;

    sequencer dut (
        .clk, .rst_n, .start, .x, .col_in, .col_mac, .result, .busy, .done
    );

    column_model #(.MAC_DELAY(MAC_DELAY)) column (
        .IN(col_in), .MAC(col_mac), .CLK(clk), .A(address), .WE(write_enable),
        .D(data), .Q(q), .start, .busy
    );

    // run the clock, and stop it only when low
    always #(PERIOD / 2) if (clock_running || clk) clk = ~clk;

    // report failures and unknown bits
    task automatic fail(input string message);
        failures++;
        if (failures <= DETAIL_LIMIT)
            $display("%t FAIL %s", $realtime, message);
        else if (failures == DETAIL_LIMIT + 1)
            $display("%t further failures are counted but not listed", $realtime);
    endtask

    task automatic report_unknown(input string label, input int count);
        if (unknown_outputs < DETAIL_LIMIT)
            $display("%t UNKNOWN %s: %0d output bits X or Z", $realtime, label, count);
        unknown_outputs += count;
    endtask

    function automatic int count_unknown(input logic [29:0] bits);
        int count = 0;
        for (int i = 0; i < 30; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
        return count;
    endfunction

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    function automatic logic [63:0] random_activations();
        return {$random(seed), $random(seed)};
    endfunction

    // keep the reference weights, updated when the host drives a write
    logic [3:0] weight_ref [16];

    function automatic logic [11:0] dot_product(input logic [63:0] activations);
        logic [11:0] total = '0;
        for (int row = 0; row < 16; row++)
            total = total + activations[4 * row +: 4] * weight_ref[row];
        return total;
    endfunction

    function automatic logic [15:0] bit_slice(input logic [63:0] activations, input int k);
        logic [15:0] slice;
        for (int row = 0; row < 16; row++)
            slice[row] = activations[4 * row + k];
        return slice;
    endfunction

    // follow the reference sequence: 0 idle, 1 to 6 busy with bits 3 to 0 on
    // col_in in phases 2 to 5, 7 done
    int          phase = 0;
    logic [11:0] expected;
    bit          compare_result;
    bit          skip_result = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= 0;
        else if (phase >= 1 && phase <= 6)
            phase <= phase + 1;
        else if (start === 1'b1) begin
            phase          <= 1;
            expected       <= dot_product(x);
            compare_result <= !skip_result;
        end else
            phase <= 0;
    end

    // check the outputs that the last rising edge left
    task automatic check_outputs();
        logic [15:0] col_in_expected;
        int unknown = count_unknown({col_in, result, busy, done});

        if (unknown > 0)
            report_unknown($sformatf("phase %0d", phase), unknown);

        if (busy !== (phase >= 1 && phase <= 6))
            fail($sformatf("busy %b in phase %0d", busy, phase));
        if (done !== (phase == 7))
            fail($sformatf("done %b in phase %0d", done, phase));

        col_in_expected = (phase >= 2 && phase <= 5) ? bit_slice(x, 5 - phase) : '0;
        if (col_in !== col_in_expected)
            fail($sformatf("col_in %h, expected %h in phase %0d", col_in, col_in_expected, phase));

        if (phase == 7 && compare_result) begin
            results_checked++;
            if (expected == 12'd3600) full_scale++;
            if (result !== expected)
                fail($sformatf("result %0d, expected %0d", result, expected));
        end
    endtask

    // check every output known and at its reset value
    task automatic check_reset(input string label);
        int unknown = count_unknown({col_in, result, busy, done});
        if (unknown > 0)
            report_unknown(label, unknown);
        if (col_in !== '0 || result !== '0 || busy !== 1'b0 || done !== 1'b0)
            fail($sformatf("%s: col_in %h result %h busy %b done %b", label, col_in, result, busy, done));
    endtask

    // watch col_in between rising edges
    bit          watching = 1'b0;
    realtime     last_edge = 0;
    int          changes [16];
    logic [15:0] col_in_seen;

    always @(posedge clk) begin
        last_edge = $realtime;
        for (int row = 0; row < 16; row++) changes[row] = 0;
    end

    always @(col_in) begin
        if (watching) begin
            if ($realtime != last_edge)
                fail($sformatf("col_in changed to %h between clock edges", col_in));
            for (int row = 0; row < 16; row++) begin
                if (col_in[row] !== col_in_seen[row]) begin
                    changes[row]++;
                    if (changes[row] == 2)
                        fail($sformatf("col_in[%0d] changed twice for one bit", row));
                end
            end
        end
        col_in_seen = col_in;
    end

    // drive the host's ports at the falling edge
    bit read_pending = 1'b0;
    int read_row;

    task automatic next_cycle();
        @(negedge clk);
        check_outputs();
        if (read_pending && q !== weight_ref[read_row])
            fail($sformatf("row %0d read %h, expected %h", read_row, q, weight_ref[read_row]));
        read_pending = 1'b0;
        write_enable = 1'b0;
    endtask

    task automatic write_weight(input int row, input logic [3:0] value);
        write_enable    = 1'b1;
        address         = row;
        data            = value;
        weight_ref[row] = value;
    endtask

    task automatic read_weight(input int row);
        write_enable = 1'b0;
        address      = row;
        read_row     = row;
        read_pending = 1'b1;
    endtask

    // run one MAC after gap idle cycles, the first of which may be the last MAC's done cycle
    // The first two MACs keep the loaded weights, for a full-scale and a zero result.
    task automatic run_mac(input int index, input int gap, input logic [63:0] activations,
                           input bit write_before_start);
        for (int cycle = 0; cycle < gap; cycle++) begin
            next_cycle();
            x = random_activations();
            if (write_before_start && cycle == gap - 1)
                prestart_write(activations);
            else if (index >= 2 && random_below(2) == 0) begin
                write_weight(random_below(16), random_below(16));
                idle_writes++;
            end else
                read_weight(random_below(16));
        end

        // raise start
        next_cycle();
        if (gap == 0) back_to_back++;
        start       = 1'b1;
        x           = activations;
        skip_result = (index == BUSY_WRITE_MAC);
        if (index == START_WRITE_MAC) begin
            $display("%t MAC %0d writes a weight at the start edge, which the column must flag",
                     $realtime, index);
            illegal_write();
        end else
            read_weight(random_below(16));

        // hold x while busy
        for (int step = 0; step < 6; step++) begin
            next_cycle();
            start = 1'b0;
            if (index == BUSY_WRITE_MAC && step == 1) begin
                $display("%t MAC %0d writes a weight while busy, which the column must flag",
                         $realtime, index);
                illegal_write();
            end else begin
                read_weight(random_below(16));
                busy_reads++;
            end
        end

        if (column.violations != expected_violations) begin
            fail($sformatf("column flagged %0d write violations, expected %0d",
                           column.violations, expected_violations));
            expected_violations = column.violations;
        end
    endtask

    // write a row in use with a new weight on the edge before start
    task automatic prestart_write(input logic [63:0] activations);
        int row = random_below(16);
        for (int tries = 0; tries < 16 && activations[4 * row +: 4] == 0; tries++)
            row = (row + 1) % 16;
        write_weight(row, weight_ref[row] ^ (1 + random_below(15)));
        prestart_writes++;
    endtask

    // break the write rule once, and leave that MAC's result unchecked
    task automatic illegal_write();
        int row = random_below(16);
        write_weight(row, ~weight_ref[row]);
        skip_result = 1'b1;
        expected_violations++;
        violations_driven++;
    endtask

    task automatic finish_report();
        $display("results checked %0d, full-scale %0d, back-to-back MACs %0d, writes on the edge before start %0d",
                 results_checked, full_scale, back_to_back, prestart_writes);
        $display("idle writes %0d, reads while busy %0d, write violations flagged %0d of %0d",
                 idle_writes, busy_reads, column.violations, violations_driven);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    initial begin
        #(PERIOD * TIMEOUT_CYCLES);
        fail("time-out");
        finish_report();
    end

    initial begin
        $timeformat(-9, 2, " ns", 12);

        // reset with the clock stopped, x and start unknown
        $display("reset: clock stopped, x and start unknown");
        #5 rst_n = 1'b0;
        #1 check_reset("reset asserted, clock stopped");
        #5 check_reset("reset held, clock stopped");

        // hold reset with the clock running
        $display("reset: clock running");
        clock_running = 1'b1;
        repeat (3) begin
            @(negedge clk);
            check_reset("reset held, clock running");
        end

        // release reset with x still unknown
        $display("reset: released, x unknown");
        start = 1'b0;
        #1 rst_n = 1'b1;
        repeat (3) next_cycle();

        // load the weights while x is still unknown
        for (int row = 0; row < 16; row++) begin
            next_cycle();
            write_weight(row, 4'hf);
        end
        next_cycle();

        // reset in the middle of a MAC, clock running
        $display("reset: during a MAC, clock running");
        start = 1'b1;
        x = random_activations();
        next_cycle();
        start = 1'b0;
        next_cycle();
        #1 rst_n = 1'b0;
        #0.5 check_reset("reset during a MAC, clock running");
        repeat (2) begin
            @(negedge clk);
            check_reset("reset held, clock running");
        end
        #1 rst_n = 1'b1;
        repeat (2) next_cycle();

        // reset in the middle of a MAC, clock stopped
        $display("reset: during a MAC, clock stopped");
        start = 1'b1;
        next_cycle();
        start = 1'b0;
        next_cycle();
        clock_running = 1'b0;
        #2 rst_n = 1'b0;
        #1 check_reset("reset during a MAC, clock stopped");
        x     = 'x;
        start = 1'bx;
        #5 check_reset("reset held, clock stopped, x and start unknown");
        #5 rst_n = 1'b1;
        #1 check_reset("reset released, clock stopped, x and start unknown");
        #5 start = 1'b0;
        clock_running = 1'b1;
        repeat (2) next_cycle();

        // run the MACs with the column
        $display("mac: %0d MACs from seed %0d", MACS, SEED);
        col_in_seen = col_in;
        watching    = 1'b1;
        run_mac(0, 1, {16{4'hf}}, 1'b0);
        run_mac(1, 1, '0, 1'b0);
        for (int index = 2; index < MACS; index++) begin
            int gap;
            bit write_before_start;
            gap = random_below(4);
            write_before_start = (index % 3 == 0);
            if (write_before_start && gap == 0) gap = 1;
            run_mac(index, gap, random_activations(), write_before_start);
            if ((index + 1) % 50 == 0)
                $display("mac: %0d done, %0d failures so far", index + 1, failures);
        end
        repeat (3) next_cycle();

        // check that every case was reached
        if (full_scale == 0) fail("no full-scale MAC");
        if (back_to_back == 0) fail("no back-to-back MAC");
        if (prestart_writes == 0) fail("no write on the edge before start");
        if (violations_driven != 2) fail("the two write violations were not driven");

        finish_report();
    end

endmodule
