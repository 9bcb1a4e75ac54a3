`timescale 1ns/1ps
// Channel bench of the real-number model: the same clock, reset, release and tone as the transistor
// channel bench, a plate from its per-phase table, and the output written in wrdata's columns.

module lacspin_model_tb;

    // bench
    parameter integer RRL_EN      = 1;
    parameter real    TSTOP_US    = 5030.0;
    parameter real    RELEASE_DEG = 90.0;
    parameter real    VDDA        = 3.3;
    parameter real    VDDD        = 1.2;

    // plate: per-phase read voltage without the Hall effect, and the Hall voltage at the tone's peak
    parameter real OFFSET_P1 = 0.0;
    parameter real OFFSET_P2 = 0.0;
    parameter real OFFSET_P3 = 0.0;
    parameter real OFFSET_P4 = 0.0;
    parameter real HALL_P1   = 700e-6;
    parameter real HALL_P2   = 700e-6;
    parameter real HALL_P3   = -700e-6;
    parameter real HALL_P4   = -700e-6;
    parameter real HALL_REF  = 700e-6;
    parameter real PLATE_V   = 0.66;
    parameter real I_PLATE   = 200e-6;

    // model parameters, passed through
    parameter real GAIN = 1000.0, F_CLOSED = 50e3, I_OS1 = 0.0, OUT_MAX = 1.8;
    parameter real V_BLANK_90 = 0.0, V_BLANK_180 = 0.0, F_BLANKED = 300e3;
    parameter real GM_S = 9.5e-9, GM_FB = 2.2e-6, C_INT = 20e-12, GM1_I = 1e-3, GM1_Q = 1e-3;
    parameter real A_INT_I = 1e5, A_INT_Q = 1e5, I_ERR_I = 0.0, I_ERR_Q = 0.0, I_FB_MAX = 2.1e-6;
    parameter real VN_SPUN = 0.0, FC_SPUN = 0.0, VN_POST = 0.0, FC_POST = 0.0;
    parameter integer SEED = 1;
    parameter real VCM_RATIO = 0.394, I_VDDA = 400e-6, I_VDDD = 1e-6;

    localparam real PI         = 3.14159265358979;
    localparam real TICK_NS    = 1562.5;
    localparam real T_RST_NS   = 20000.0;
    localparam real T_RELEASE  = 221.10e-6;
    localparam real TONE_PHASE = RELEASE_DEG - 360.0 * 1e3 * T_RELEASE;

    real  vdda = VDDA, vss = 0.0, vddd = VDDD, iref = 10e-6;
    real  plate_a, plate_b, plate_c, plate_d, outp, outn, idd_a, idd_d;
    real  tone, read, hall;
    logic clk = 1'b0, rst_n = 1'b0, rrl_en = RRL_EN[0];
    logic [3:0] bias;
    integer out_file;

    lacspin_model #(
        .GAIN(GAIN), .F_CLOSED(F_CLOSED), .I_OS1(I_OS1), .OUT_MAX(OUT_MAX),
        .V_BLANK_90(V_BLANK_90), .V_BLANK_180(V_BLANK_180), .F_BLANKED(F_BLANKED),
        .GM_S(GM_S), .GM_FB(GM_FB), .C_INT(C_INT), .GM1_I(GM1_I), .GM1_Q(GM1_Q),
        .A_INT_I(A_INT_I), .A_INT_Q(A_INT_Q), .I_ERR_I(I_ERR_I), .I_ERR_Q(I_ERR_Q), .I_FB_MAX(I_FB_MAX),
        .VN_SPUN(VN_SPUN), .FC_SPUN(FC_SPUN), .VN_POST(VN_POST), .FC_POST(FC_POST), .SEED(SEED),
        .VCM_RATIO(VCM_RATIO), .I_VDDA(I_VDDA), .I_VDDD(I_VDDD), .TICK_NS(TICK_NS)
    ) dut (
        .vdda, .vss, .vddd, .iref, .clk, .rst_n, .rrl_en,
        .plate_a, .plate_b, .plate_c, .plate_d, .outp, .outn, .bias, .idd_a, .idd_d
    );

    // 640 kHz clock, first rising edge at half a period
    initial begin
        #(TICK_NS / 2.0);
        forever begin
            clk = 1'b1;
            #(TICK_NS / 2.0);
            clk = 1'b0;
            #(TICK_NS / 2.0);
        end
    end

    initial #(T_RST_NS) rst_n = 1'b1;

    // plate: source on the bias-in contact, sink at ground, read pair about mid-drop
    always #(TICK_NS / 16.0) begin
        tone = $sin(2.0 * PI * 1e3 * $realtime * 1e-9 + TONE_PHASE * PI / 180.0);
        hall = HALL_REF * tone;
        case (bias)
            4'b0001: begin read = OFFSET_P1 + HALL_P1 * tone; plate_a = PLATE_V; plate_c = 0.0;
                           plate_b = 0.5 * (PLATE_V + read); plate_d = 0.5 * (PLATE_V - read); end
            4'b0010: begin read = OFFSET_P2 + HALL_P2 * tone; plate_c = PLATE_V; plate_a = 0.0;
                           plate_d = 0.5 * (PLATE_V + read); plate_b = 0.5 * (PLATE_V - read); end
            4'b0100: begin read = OFFSET_P3 + HALL_P3 * tone; plate_b = PLATE_V; plate_d = 0.0;
                           plate_a = 0.5 * (PLATE_V + read); plate_c = 0.5 * (PLATE_V - read); end
            4'b1000: begin read = OFFSET_P4 + HALL_P4 * tone; plate_d = PLATE_V; plate_b = 0.0;
                           plate_c = 0.5 * (PLATE_V + read); plate_a = 0.5 * (PLATE_V - read); end
            default: ;
        endcase
    end

    // output every step, columns as the transistor bench's wrdata file
    initial begin
        out_file = $fopen("channel.dat", "w");
        if (out_file == 0) begin
            $display("error: cannot open channel.dat");
            $finish(1);
        end
        #(TICK_NS / 32.0);
        forever begin
            $fdisplay(out_file, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", $realtime * 1e-9, outp - outn, hall,
                      dut.c ? VDDD : 0.0, rst_n ? VDDD : 0.0, -idd_a - I_PLATE, -idd_d, I_PLATE);
            #(TICK_NS / 16.0);
        end
    end

    initial begin
        #(TSTOP_US * 1e3 + TICK_NS / 16.0);
        $fclose(out_file);
        $display("model run ends at %.3f us", $realtime * 1e-3);
        $finish;
    end

endmodule
