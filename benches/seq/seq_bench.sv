`timescale 1ns/1ps
// Self-checking bench of lacspin_seq against its reference model

module seq_bench;

    localparam real TICK = 1562.5;
    localparam int  TICKS = 64;
    localparam int  SHOWN = 20;
    localparam int  LAST_TICK = 40 * TICKS;

    logic clk = 1'b0;
    logic rst_n;
    logic rrl_en = 1'b1;

    logic [14:0] design_out;
    logic [14:0] model_out;

    lacspin_seq dut (
        .clk, .rst_n, .rrl_en,
        .b1 (design_out[14]), .b2 (design_out[13]), .b3 (design_out[12]), .b4 (design_out[11]),
        .r1 (design_out[10]), .r2 (design_out[9]), .r3 (design_out[8]), .r4 (design_out[7]),
        .c (design_out[6]), .q (design_out[5]), .c2 (design_out[4]),
        .fa (design_out[3]), .fb (design_out[2]), .tie (design_out[1]), .en (design_out[0])
    );

    lacspin_seq_ref model (
        .clk, .rst_n, .rrl_en,
        .b1 (model_out[14]), .b2 (model_out[13]), .b3 (model_out[12]), .b4 (model_out[11]),
        .r1 (model_out[10]), .r2 (model_out[9]), .r3 (model_out[8]), .r4 (model_out[7]),
        .c (model_out[6]), .q (model_out[5]), .c2 (model_out[4]),
        .fa (model_out[3]), .fb (model_out[2]), .tie (model_out[1]), .en (model_out[0])
    );

    string names [15] = '{"en", "tie", "fb", "fa", "c2", "q", "c", "r4", "r3", "r2", "r1",
                          "b4", "b3", "b2", "b1"};

    int edges = 0;
    int reset_edges = 0;
    int checks = 0;
    int failures = 0;
    int shown = 0;

    // clock, first rising edge at half a tick
    always #(TICK / 2) clk = !clk;

    // comparisons, 10 ns after each edge
    task automatic compare(input string when);
        logic [14:0] differ;
        checks++;
        differ = design_out ^ model_out;
        if (design_out !== model_out) begin
            failures++;
            if (shown < SHOWN) begin
                string list;
                list = "";
                for (int bit_index = 0; bit_index < 15; bit_index++)
                    if (differ[bit_index] !== 1'b0) list = {list, " ", names[bit_index]};
                $display("mismatch at %0.2f us (%s, model edge %0d):%s design %b model %b",
                         $realtime / 1000.0, when, model.count, list, design_out, model_out);
                shown++;
            end
        end

        // a contact with both of its bias switches on shorts the source; no bias leaves it open
        if (design_out[14] && design_out[13] || design_out[12] && design_out[11]) begin
            failures++;
            $display("bias short at %0.2f us: b1..b4 %b", $realtime / 1000.0, design_out[14:11]);
        end
        if (design_out[14:11] === 4'b0000) begin
            failures++;
            $display("no bias at %0.2f us", $realtime / 1000.0);
        end
    endtask

    always @(clk) begin
        edges++;
        #10 compare(clk ? "rise" : "fall");
    end

    always @(rst_n) begin
        reset_edges++;
        #10 compare(rst_n ? "reset release" : "reset");
    end

    // waits for a tick of the model's count since the last reset release, then part of a tick
    task automatic at_tick(input int period, input int tick, input real part);
        wait (model.count == period * TICKS + tick);
        #(part * TICK);
    endtask

    task automatic reset_for(input real ticks_low);
        rst_n = 1'b0;
        #(ticks_low * TICK);
        rst_n = 1'b1;
    endtask

    // stimulus
    initial begin
        #1 rst_n = 1'b0;
        #(5.3 * TICK);
        rst_n = 1'b1;

        // power-up settle and loop enable, then off and on through the restart
        at_tick(3, 20, 0.3);  rrl_en = 1'b0;
        at_tick(5, 30, 0.4);  rrl_en = 1'b1;

        // a short low pulse between two P1 read-close edges is ignored
        at_tick(8, 40, 0.5);  rrl_en = 1'b0;
        at_tick(8, 50, 0.5);  rrl_en = 1'b1;

        // just in time for the next P1 read close, then just too late
        at_tick(9, 62, 0.5);  rrl_en = 1'b0;
        at_tick(10, 63, 0.5); rrl_en = 1'b1;

        // reset in P3 with the loop running, released with rrl_en low
        at_tick(14, 37, 0.3); rrl_en = 1'b0;
        reset_for(2.6);

        // enabled, then disabled again during the restart's settle, then enabled
        at_tick(2, 45, 0.5);  rrl_en = 1'b1;
        at_tick(3, 20, 0.5);  rrl_en = 1'b0;
        at_tick(5, 10, 0.5);  rrl_en = 1'b1;

        // reset in P4 during the restart's settle
        at_tick(6, 50, 0.2);
        reset_for(1.2);

        at_tick(3, 10, 0.5);

        if (edges < 2 || checks != edges + reset_edges) begin
            $display("checked %0d of %0d edges", checks, edges + reset_edges);
            $fatal(1, "comparisons missing");
        end
        $display("checked %0d comparisons at %0d clock edges and %0d reset edges",
                 checks, edges, reset_edges);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(LAST_TICK * TICK);
        $fatal(1, "bench did not reach its end by tick %0d", LAST_TICK);
    end

endmodule
