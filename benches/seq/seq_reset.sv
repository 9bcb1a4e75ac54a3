`timescale 1ns/1ps
// Reset test of lacspin_seq. Each case starts from power-up with every register unknown, asserts
// rst_n, and from then on counts an output that is x or z after any clock edge or 100 ns step.

module reset_case #(parameter int SCENARIO = 0) (
    output logic [14:0] unknown,
    output int          checks,
    output logic        done
);

    localparam real TICK = 1562.5;
    localparam real SAMPLE = 100.0;
    localparam int  RUN_TICKS = 3 * 64 + 8;

    logic clk;
    logic clock_on = 1'b0;
    logic rst_n;
    logic rrl_en;
    logic asserted = 1'b0;
    logic toggling = 1'b0;

    logic [14:0] outputs;

    lacspin_seq dut (
        .clk, .rst_n, .rrl_en,
        .b1 (outputs[14]), .b2 (outputs[13]), .b3 (outputs[12]), .b4 (outputs[11]),
        .r1 (outputs[10]), .r2 (outputs[9]), .r3 (outputs[8]), .r4 (outputs[7]),
        .c (outputs[6]), .q (outputs[5]), .c2 (outputs[4]),
        .fa (outputs[3]), .fb (outputs[2]), .tie (outputs[1]), .en (outputs[0])
    );

    initial begin
        unknown = '0;
        checks  = 0;
        done    = 1'b0;
    end

    // clock runs only while clock_on is high, and stops at the level it has
    always #(TICK / 2) if (clock_on) clk = !clk;

    always #(7.3 * TICK) if (toggling) rrl_en = !rrl_en;

    task automatic check;
        if (asserted) begin
            checks++;
            for (int bit_index = 0; bit_index < 15; bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                    unknown[bit_index] = 1'b1;
        end
    endtask

    always @(clk) #10 check;
    always #(SAMPLE) check;

    // rst_n falls: outputs are looked at 1 ns later, and from then on
    task automatic assert_reset;
        rst_n = 1'b0;
        #1 asserted = 1'b1;
        check;
    endtask

    initial begin
        #1;
        case (SCENARIO)
            // clock running, rrl_en low, then high
            0, 1: begin
                clk = 1'b0; clock_on = 1'b1;
                rrl_en = SCENARIO == 1;
                assert_reset;
                #(3.3 * TICK) rst_n = 1'b1;
            end
            // clock stopped low through the reset and the release, started later
            2: begin
                clk = 1'b0; rrl_en = 1'b1;
                assert_reset;
                #(10.2 * TICK) rst_n = 1'b1;
                #(4.5 * TICK) clock_on = 1'b1;
            end
            // clock stopped high, started during the reset
            3: begin
                clk = 1'b1; rrl_en = 1'b0;
                assert_reset;
                #(6.6 * TICK) clock_on = 1'b1;
                #(2.1 * TICK) rst_n = 1'b1;
            end
            // running out of power-up with rst_n high, then reset in mid-tick
            4: begin
                clk = 1'b0; clock_on = 1'b1; rst_n = 1'b1; rrl_en = 1'b1;
                #(20.4 * TICK) assert_reset;
                #(3.3 * TICK) rst_n = 1'b1;
            end
            // rst_n unknown at first, then low with the clock running
            5: begin
                clk = 1'b0; clock_on = 1'b1; rrl_en = 1'b0;
                #(5.0 * TICK) assert_reset;
                #(2.7 * TICK) rst_n = 1'b1;
            end
            // a 20 ns reset pulse between two clock edges
            6: begin
                clk = 1'b0; clock_on = 1'b1; rst_n = 1'b1; rrl_en = 1'b1;
                #(9.2 * TICK) assert_reset;
                #19 rst_n = 1'b1;
            end
            // rrl_en toggling through the reset and after it
            7: begin
                clk = 1'b0; clock_on = 1'b1; rrl_en = 1'b0; toggling = 1'b1;
                assert_reset;
                #(4.1 * TICK) rst_n = 1'b1;
            end
            default: $fatal(1, "no scenario %0d", SCENARIO);
        endcase

        #(RUN_TICKS * TICK);
        done = 1'b1;
    end

endmodule


module seq_reset;

    localparam int CASES = 8;
    localparam real TICK = 1562.5;

    string names [15] = '{"en", "tie", "fb", "fa", "c2", "q", "c", "r4", "r3", "r2", "r1",
                          "b4", "b3", "b2", "b1"};

    logic [14:0] unknown [CASES];
    int          checks  [CASES];
    wire [CASES-1:0] done;

    for (genvar index = 0; index < CASES; index++) begin : scenario
        reset_case #(.SCENARIO (index)) run (
            .unknown (unknown[index]),
            .checks  (checks[index]),
            .done    (done[index])
        );
    end

    initial begin
        int total_unknown;
        int total_checks;
        int fewest;

        wait (&done === 1'b1);

        total_unknown = 0;
        total_checks = 0;
        fewest = checks[0];
        for (int index = 0; index < CASES; index++) begin
            string list;
            list = "";
            for (int bit_index = 0; bit_index < 15; bit_index++)
                if (unknown[index][bit_index]) begin
                    total_unknown++;
                    list = {list, " ", names[bit_index]};
                end
            total_checks += checks[index];
            if (checks[index] < fewest) fewest = checks[index];
            if (list == "") list = " none";
            $display("case %0d: %0d checks, unknown:%s", index, checks[index], list);
        end

        if (fewest == 0) $fatal(1, "a case made no checks");
        $display("checked %0d samples in %0d cases, fewest %0d", total_checks, CASES, fewest);
        $display("unknown_outputs = %0d", total_unknown);
        $finish;
    end

    initial begin
        #(400 * TICK);
        $fatal(1, "reset test did not reach its end");
    end

endmodule
