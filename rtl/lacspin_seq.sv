// Spinning and chopping sequencer of the lacspin channel.
// We count clock ticks in a 6-bit counter, so a spin period is 64 ticks and each phase 16, and every
// output is a register of its own decode. The read switches, choppers, ties and loop enable move on
// the rising clock edge and the bias switches on the falling edge, half a tick from any read edge.
// At a 180-degree boundary the bias passes through the state two phases on, making before breaking
// at each step, so no contact ever has both of its bias switches on.

module lacspin_seq (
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

    // reset: asynchronous assert, synchronised release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // rrl_en synchroniser
    logic [1:0] enable_sync;
    logic       enable_request;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) enable_sync <= 2'b00;
        else          enable_sync <= {enable_sync[0], rrl_en};

    assign enable_request = enable_sync[1];

    // tick counter and next-tick decode
    logic [5:0] tick;
    logic [5:0] tick_next;
    logic [1:0] phase_next;
    logic [3:0] slot_next;
    logic       read_close;
    logic       p1_read_close;

    assign tick_next     = tick + 6'd1;
    assign phase_next    = tick_next[5:4];
    assign slot_next     = tick_next[3:0];
    assign read_close    = slot_next == 4'd1;
    assign p1_read_close = tick_next == 6'd1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) tick <= 6'd0;
        else          tick <= tick_next;

    // read switches
    // A phase is read from slot 1 on. Before a 90-degree boundary the read switches open at slot 15,
    // before a 180-degree one at slot 13, half a tick ahead of the first bias make in each case.
    logic [3:0] read_next;
    logic [3:0] read_last;

    assign read_last = phase_next[0] ? 4'd14 : 4'd12;

    always_comb begin
        read_next = 4'b0000;
        if (slot_next >= 4'd1 && slot_next <= read_last) read_next[phase_next] = 1'b1;
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {r4, r3, r2, r1} <= 4'b0001;
        else          {r4, r3, r2, r1} <= read_next;

    // bias switches, loaded mid-tick
    // The path from the counter to these flops is half a clock period. P2 and P4 end at a
    // 90-degree boundary, where the next phase's bias makes at mid-slot 15 and the old one breaks
    // at mid-slot 0. P1 and P3 end at a 180-degree boundary, where the new source contact is the
    // old sink contact, so the bias steps through the state two phases on: make it at mid-slot 13,
    // break the old state at 14, make the next phase's at 15 and break the state in between at
    // mid-slot 0.
    logic [1:0] phase;
    logic [3:0] slot;
    logic       turn_90;
    logic [3:0] bias_next;

    assign phase   = tick[5:4];
    assign slot    = tick[3:0];
    assign turn_90 = tick[4];

    always_comb begin
        bias_next = 4'b0000;
        if (turn_90) begin
            bias_next[phase] = 1'b1;
            if (slot == 4'd15) bias_next[phase + 2'd1] = 1'b1;
        end else begin
            if (slot <= 4'd13) bias_next[phase] = 1'b1;
            if (slot >= 4'd13) bias_next[phase + 2'd2] = 1'b1;
            if (slot == 4'd15) bias_next[phase + 2'd1] = 1'b1;
        end
    end

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) {b4, b3, b2, b1} <= 4'b0001;
        else          {b4, b3, b2, b1} <= bias_next;

    // settle and loop enable
    logic settle_late;
    logic chop_open;
    logic release_pending;
    logic restart;
    logic tie_next;
    logic chop_open_next;
    logic en_next;

    assign restart = p1_read_close && !tie && !chop_open && !release_pending && !en && enable_request;

    always_comb begin
        tie_next       = tie;
        chop_open_next = chop_open;
        en_next        = en;

        if (restart) begin
            tie_next       = 1'b1;
            chop_open_next = 1'b1;
        end else if (tie && settle_late && tick_next == 6'd63) begin
            tie_next = 1'b0;
        end else if (!tie && chop_open && tick_next == 6'd0) begin
            chop_open_next = 1'b0;
        end

        if (p1_read_close && (release_pending || (en && !enable_request)))
            en_next = enable_request;
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            settle_late     <= 1'b0;
            chop_open       <= 1'b1;
            release_pending <= 1'b0;
            tie             <= 1'b1;
            en              <= 1'b0;
        end else begin
            if (restart)
                settle_late <= 1'b0;
            else if (tie && tick_next == 6'd0)
                settle_late <= 1'b1;

            release_pending <= chop_open && !chop_open_next
                            || release_pending && !p1_read_close;

            chop_open <= chop_open_next;
            tie       <= tie_next;
            en        <= en_next;
        end

    // carriers, loaded on the read-close edge only
    logic c_next;
    logic q_next;
    logic c2_next;

    assign c_next  = read_close ? !tick_next[5] : c;
    assign q_next  = read_close ? tick_next[5] == tick_next[4] : q;
    assign c2_next = read_close ? !tick_next[4] : c2;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            {c, q, c2} <= 3'b111;
            {fa, fb}   <= 2'b00;
        end else begin
            c  <= c_next;
            q  <= q_next;
            c2 <= c2_next;
            if (chop_open_next) {fa, fb} <= 2'b00;
            else                {fa, fb} <= {c_next, !c_next};
        end

endmodule
