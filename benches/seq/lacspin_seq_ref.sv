`timescale 1ns/1ps
// Reference model of the lacspin sequencer for its self-checking bench. It is built from the edge
// table of the spin period and the settle and loop-enable rules, with no decode of counter bits.

module lacspin_seq_ref (
    input  logic clk,
    input  logic rst_n,
    input  logic rrl_en,
    output logic b1,
    output logic b2,
    output logic b3,
    output logic b4,
    output logic r1,
    output logic r2,
    output logic r3,
    output logic r4,
    output logic c,
    output logic q,
    output logic c2,
    output logic fa,
    output logic fb,
    output logic tie,
    output logic en
);

    localparam int TICKS = 64;
    localparam int HALVES = 2 * TICKS;

    // Rising edges after rst_n rises before the counter leaves tick 0, and before a level on
    // rrl_en reaches the loop-enable decision: both go through two synchronising flops.
    localparam int RESET_SYNC_EDGES = 2;
    localparam int ENABLE_SYNC_EDGES = 2;

    // settle: ties open on the tick-63 edge of the second period after it starts
    localparam int TIES_OPEN = TICKS + 63;

    // output rows of the edge table
    localparam int B1 = 0, B2 = 1, B3 = 2, B4 = 3;
    localparam int R1 = 4, R2 = 5, R3 = 6, R4 = 7;
    localparam int C = 8, Q = 9, C2 = 10;
    localparam int ROWS = 11;

    // level of each row at each half tick of a period; half tick 2t is the rising edge that
    // starts tick t, 2t + 1 the falling edge in its middle
    logic pattern [ROWS][HALVES];

    // on from half tick 'on' up to, not including, half tick 'off', wrapping at the period
    task automatic span(input int row, input int on, input int off);
        int half;
        half = on;
        while (half != off) begin
            pattern[row][half] = 1'b1;
            half = (half + 1) % HALVES;
        end
    endtask

    // Edges in half ticks: bias on the falling edges, read switches and carriers on the rising
    // edges. At P1 to P2 and P3 to P4 the bias passes through the state two phases on.
    initial begin
        for (int row = 0; row < ROWS; row++)
            for (int half = 0; half < HALVES; half++)
                pattern[row][half] = 1'b0;

        // bias
        span(B1, 127, 29);      // 63.5 to 14.5, P1
        span(B1, 91, 97);       // 45.5 to 48.5, between P3 and P4
        span(B2, 31, 65);       // 15.5 to 32.5, P2
        span(B3, 27, 33);       // 13.5 to 16.5, between P1 and P2
        span(B3, 63, 93);       // 31.5 to 46.5, P3
        span(B4, 95, 1);        // 47.5 to 0.5, P4

        // read switches
        span(R1, 2, 26);        // 1 to 13
        span(R2, 34, 62);       // 17 to 31
        span(R3, 66, 90);       // 33 to 45
        span(R4, 98, 126);      // 49 to 63

        // carriers, moving on the read-close edges
        span(C, 2, 66);         // P1 and P2
        span(Q, 98, 34);        // P4 and P1
        span(C2, 2, 34);        // P1
        span(C2, 66, 98);       // P3

        check_table;
    end

    // phase table: carriers {c, q, c2} of P4 down to P1
    localparam logic [11:0] CARRIERS = {3'b010, 3'b001, 3'b100, 3'b111};

    // The edge table must give each phase its own bias, read and carriers mid-phase, close the
    // read switches at slot 1, keep them open across every bias edge, move one bias switch at a
    // time on a falling edge, and never short a contact.
    task automatic check_table;
        int middle;
        int previous;
        int moves;
        for (int phase = 0; phase < 4; phase++) begin
            middle = 2 * (16 * phase + 8);
            for (int state = 0; state < 4; state++)
                if (pattern[B1 + state][middle] != (state == phase)
                        || pattern[R1 + state][middle] != (state == phase))
                    $fatal(1, "edge table: P%0d has the wrong bias or read state", phase + 1);
            if ({pattern[C][middle], pattern[Q][middle], pattern[C2][middle]} != CARRIERS[3 * phase +: 3])
                $fatal(1, "edge table: P%0d has the wrong carriers", phase + 1);
            if (pattern[R1 + phase][2 * (16 * phase)] || !pattern[R1 + phase][2 * (16 * phase + 1)])
                $fatal(1, "edge table: P%0d is not read from slot 1", phase + 1);
        end
        for (int half = 0; half < HALVES; half++) begin
            previous = (half + HALVES - 1) % HALVES;
            if (pattern[B1][half] && pattern[B2][half] || pattern[B3][half] && pattern[B4][half]
                    || !(pattern[B1][half] || pattern[B2][half] || pattern[B3][half] || pattern[B4][half]))
                $fatal(1, "edge table: contact shorted or open at half tick %0d", half);
            moves = 0;
            for (int state = 0; state < 4; state++)
                if (pattern[B1 + state][half] != pattern[B1 + state][previous]) begin
                    moves++;
                    if (half % 2 == 0)
                        $fatal(1, "edge table: bias edge on a rising edge at half tick %0d", half);
                    if (pattern[R1][half] || pattern[R2][half] || pattern[R3][half] || pattern[R4][half])
                        $fatal(1, "edge table: a read switch is on at the bias edge at half tick %0d", half);
                end
            if (moves > 1)
                $fatal(1, "edge table: %0d bias switches move at half tick %0d", moves, half);
            for (int row = R1; row < ROWS; row++)
                if (pattern[row][half] != pattern[row][previous] && half % 2 == 1)
                    $fatal(1, "edge table: read or carrier edge on a falling edge at half tick %0d", half);
        end
    endtask

    // edge count since the counter's tick 0; negative while reset holds the sequencer
    int  count;
    int  since_reset;
    int  settle_start;
    logic [ENABLE_SYNC_EDGES-1:0] enable_seen;

    function automatic int tick_of(input int edges);
        return edges % TICKS;
    endfunction

    function automatic int period_of(input int edges);
        return edges / TICKS;
    endfunction

    // tie falls, the chopper closes one tick later and the loop enable loads one tick after that
    function automatic int ties_open_at(input int start);
        return period_of(start) * TICKS + TIES_OPEN;
    endfunction

    task automatic hold_reset;
        {b1, b2, b3, b4} = 4'b1000;
        {r1, r2, r3, r4} = 4'b1000;
        {c, q, c2}       = 3'b111;
        {fa, fb}         = 2'b00;
        tie              = 1'b1;
        en               = 1'b0;
    endtask

    initial begin
        since_reset  = 0;
        count        = -1;
        settle_start = 0;
        enable_seen  = '0;
    end

    always @(negedge rst_n) begin
        since_reset  = 0;
        count        = -1;
        settle_start = 0;
        enable_seen  = '0;
        hold_reset;
    end

    always @(posedge clk) if (rst_n) begin : rising
        logic request;

        // synchronised rrl_en as it stands previous this edge
        request = enable_seen[ENABLE_SYNC_EDGES-1];

        since_reset = since_reset + 1;
        if (since_reset >= RESET_SYNC_EDGES) count = count + 1;

        if (count >= 1) begin
            int tick;
            int ties_open;
            tick      = tick_of(count);
            ties_open = ties_open_at(settle_start);

            r1 = pattern[R1][2 * tick];
            r2 = pattern[R2][2 * tick];
            r3 = pattern[R3][2 * tick];
            r4 = pattern[R4][2 * tick];
            c  = pattern[C][2 * tick];
            q  = pattern[Q][2 * tick];
            c2 = pattern[C2][2 * tick];

            // loop enable, on the P1 read-close edge once the settle has ended
            if (tick == 1 && count > ties_open + 2) begin
                if (en && !request)
                    en = 1'b0;
                else if (!en && request) begin
                    settle_start = count;
                    ties_open    = ties_open_at(settle_start);
                end
            end
            if (count == ties_open + 2)
                en = request;

            tie = count < ties_open;
            if (count <= ties_open) {fa, fb} = 2'b00;
            else                    {fa, fb} = {c, !c};
        end

        if (count >= 1)
            enable_seen = {enable_seen[ENABLE_SYNC_EDGES-2:0], rrl_en};
    end

    always @(negedge clk) if (rst_n && count >= 0) begin
        int half;
        half = 2 * tick_of(count) + 1;
        b1 = pattern[B1][half];
        b2 = pattern[B2][half];
        b3 = pattern[B3][half];
        b4 = pattern[B4][half];
    end

endmodule
