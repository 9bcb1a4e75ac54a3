// Spinning and chopping sequencer of the lacspin channel.
// A 6-bit tick counter splits each 64-tick spin period into four phases of 16 ticks.
// Every output is a register of the next tick's decode, so all of them move on the
// rising clock edge, one tick apart where an order matters (read switches open, bias
// make, bias break, read switches close with the carriers; the three-tick settle release).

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

    // switches
    logic [3:0] bias_next;
    logic [3:0] read_next;

    always_comb begin
        bias_next = 4'b0000;
        read_next = 4'b0000;
        bias_next[phase_next] = 1'b1;
        // next phase's bias makes one tick before the boundary
        if (slot_next == 4'd15) bias_next[phase_next + 2'd1] = 1'b1;
        // Read switches open a tick before that make: at a 90-degree rotation the new bias
        // contacts are the old read contacts, and opening on the same edge lets the plate's
        // step reach the input capacitors through switches that are still closing.
        if (slot_next >= 4'd1 && slot_next <= 4'd13) read_next[phase_next] = 1'b1;
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            {b4, b3, b2, b1} <= 4'b0001;
            {r4, r3, r2, r1} <= 4'b0001;
        end else begin
            {b4, b3, b2, b1} <= bias_next;
            {r4, r3, r2, r1} <= read_next;
        end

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
