`timescale 1ns/1ps
// Real-number model of the lacspin channel for chip-level simulation.
// The sequencer is the RTL itself, and the analog part is evaluated sixteen times a clock tick from
// the equations below: the plate is read through the read switches and held while they are open,
// the input capacitors store the plate's voltage when the settle ties open, and the capacitively
// coupled amplifier demodulates with c at its folded nodes and settles with one closed-loop pole.
// The ripple reduction loop senses the output through the c and q choppers, integrates on C_int
// with a finite DC gain and feeds a current back into the folded nodes, in-phase as DC and
// quadrature chopped by c2. Every parameter comes from a block simulation (scripts/model_params.py).

module lacspin_model #(
    // signal path
    parameter real GAIN        = 1000.0,   // closed-loop gain at 1 kHz, (Cin/Cfb) T / (1 + T)
    parameter real F_CLOSED    = 50e3,     // closed-loop bandwidth, Hz
    parameter real F_BLANKED   = 300e3,    // the same while the read switches are open and Cin floats, Hz
    parameter real I_OS1       = 0.0,      // first stage's chopped offset as a current at the folded nodes, A
    parameter real OUT_MAX     = 1.8,      // differential output swing, V
    parameter real V_BLANK_90  = 0.0,      // held input's step while the bias turns 90 degrees, V
    parameter real V_BLANK_180 = 0.0,      // the same at a 180-degree boundary, V

    // ripple loop
    parameter real GM_S        = 9.5e-9,   // sense transconductance, S
    parameter real GM_FB       = 2.2e-6,   // feedback transconductance, S
    parameter real C_INT       = 20e-12,   // integrator capacitance, F
    parameter real GM1_I       = 1.0e-3,   // folded-node current to input voltage, in-phase path, S
    parameter real GM1_Q       = 1.0e-3,   // the same for the quadrature path, S
    parameter real A_INT_I     = 1e5,      // in-phase loop's DC gain
    parameter real A_INT_Q     = 1e5,      // quadrature loop's DC gain
    parameter real I_ERR_I     = 0.0,      // error current after the in-phase sense chopper, A
    parameter real I_ERR_Q     = 0.0,      // the same after the quadrature chopper, A
    parameter real I_FB_MAX    = 2.1e-6,   // feedback transconductor's full scale, A

    // input-referred noise, white and 1/f, ahead of the demodulator (spun) and after it
    parameter real VN_SPUN     = 0.0,      // V/rtHz
    parameter real FC_SPUN     = 0.0,      // 1/f corner, Hz
    parameter real VN_POST     = 0.0,      // V/rtHz
    parameter real FC_POST     = 0.0,      // Hz
    parameter integer SEED     = 1,

    // supply
    parameter real VCM_RATIO   = 0.394,    // VCM over vdda
    parameter real I_VDDA      = 400e-6,   // analog supply current less the plate's, A
    parameter real I_VDDD      = 1e-6,     // logic supply current, A

    parameter real TICK_NS     = 1562.5    // the clock period the step is made from, ns
) (
    input  real  vdda,
    input  real  vss,
    input  real  vddd,
    input  real  iref,
    input  logic clk,
    input  logic rst_n,
    input  logic rrl_en,
    input  real  plate_a,
    input  real  plate_b,
    input  real  plate_c,
    input  real  plate_d,
    output real  outp,
    output real  outn,
    output logic [3:0] bias,     // bias switches, so that a plate model can steer its current
    output real  idd_a,          // supply currents, A
    output real  idd_d
);

    localparam real PI   = 3.14159265358979;
    localparam real STEP = TICK_NS / 16.0;           // ns
    localparam real DT   = STEP * 1e-9;              // s

    // sequencer
    logic b1, b2, b3, b4, r1, r2, r3, r4, c, q, c2, fa, fb, tie, en;

    lacspin_seq sequencer (
        .clk, .rst_n, .rrl_en,
        .b1, .b2, .b3, .b4, .r1, .r2, .r3, .r4,
        .c, .q, .c2, .fa, .fb, .tie, .en
    );

    assign bias = {b4, b3, b2, b1};

    // noise sources
    // The 1/f part is a bank of first-order sections two per decade from 3 Hz to 300 kHz with equal
    // variance, whose sum has the density VN^2 FC / f between them.
    localparam integer POLES = 10;
    real pole_gain[POLES];
    real flicker_state[2][POLES];
    integer seed_state;

    function automatic real gaussian();
        gaussian = $dist_normal(seed_state, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real white(input real density);
        white = density * $sqrt(0.5 / DT) * gaussian();
    endfunction

    function automatic real flicker(input integer domain, input real density, input real corner);
        real sigma, sum;
        sum = 0.0;
        sigma = density * $sqrt(corner * $ln($sqrt(10.0)));
        for (int k = 0; k < POLES; k++) begin
            flicker_state[domain][k] = pole_gain[k] * flicker_state[domain][k]
                                     + $sqrt(1.0 - pole_gain[k] ** 2) * sigma * gaussian();
            sum += flicker_state[domain][k];
        end
        flicker = sum;
    endfunction

    initial begin
        seed_state = SEED;
        for (int k = 0; k < POLES; k++) begin
            pole_gain[k]  = $exp(-2.0 * PI * 3.0 * 10.0 ** (k / 2.0) * DT);
            flicker_state[0][k] = 0.0;
            flicker_state[1][k] = 0.0;
        end
    end

    // analog state
    real v_read, v_stored, v_in, error, target, v_out;
    real v_int_i, v_int_q, i_sense_i, i_sense_q, i_fb_i, i_fb_q;
    real noise_spun, noise_post, vcm;
    real cs, qs, c2s;
    logic reading = 1'b0;
    integer last_read = 1;

    initial begin
        v_read = 0.0; v_stored = 0.0; v_out = 0.0;
        v_int_i = 0.0; v_int_q = 0.0; i_fb_i = 0.0; i_fb_q = 0.0;
        outp = 0.0; outn = 0.0; idd_a = 0.0; idd_d = 0.0;
    end

    function automatic real clamp(input real value, input real limit);
        clamp = value > limit ? limit : (value < -limit ? -limit : value);
    endfunction

    always #(STEP) begin
        cs  = c  ? 1.0 : -1.0;
        qs  = q  ? 1.0 : -1.0;
        c2s = c2 ? 1.0 : -1.0;

        // plate read through the active read switch, held while all are open; the bias turning
        // under the open switches couples a step onto the held input, taken at the read-open edge
        if      (r1) v_read = plate_b - plate_d;
        else if (r2) v_read = plate_d - plate_b;
        else if (r3) v_read = plate_a - plate_c;
        else if (r4) v_read = plate_c - plate_a;
        else if (reading) v_read += (last_read == 1 || last_read == 3) ? V_BLANK_180 : V_BLANK_90;
        reading = r1 || r2 || r3 || r4;
        if (reading) last_read = r1 ? 1 : r2 ? 2 : r3 ? 3 : 4;

        // input capacitors: the settle ties hold the input nodes at VCM while Cin takes the plate
        if (tie) v_stored = v_read;
        v_in = v_read - v_stored;

        // pair domain, ahead of the demodulator: signal, offset, noise and the injected currents
        noise_spun = (VN_SPUN > 0.0) ? white(VN_SPUN) + flicker(0, VN_SPUN, FC_SPUN) : 0.0;
        noise_post = (VN_POST > 0.0) ? white(VN_POST) + flicker(1, VN_POST, FC_POST) : 0.0;
        error = v_in + noise_spun + (I_OS1 - i_fb_i) / GM1_I - c2s * i_fb_q / GM1_Q;

        // amplifier: demodulated by c, one closed-loop pole, faster while Cin floats and the
        // feedback factor rises; with the feedback chopper open the output is not modelled and rests at zero
        target = (fa || fb) ? GAIN * (cs * error + noise_post) : 0.0;
        v_out += (target - v_out) * (1.0 - $exp(-2.0 * PI * (reading ? F_CLOSED : F_BLANKED) * DT));
        v_out = clamp(v_out, OUT_MAX);

        // ripple loop: sense choppers, Miller integrators with finite DC gain, feedback transconductors
        i_sense_i = GM_S * cs * v_out + I_ERR_I;
        i_sense_q = GM_S * qs * v_out + I_ERR_Q;
        if (en) begin
            v_int_i += (i_sense_i - v_int_i * GM_S * GAIN * GM_FB / (GM1_I * A_INT_I)) * DT / C_INT;
            v_int_q += (i_sense_q - v_int_q * GM_S * GAIN * GM_FB / (GM1_Q * A_INT_Q)) * DT / C_INT;
        end else begin
            v_int_i = 0.0;
            v_int_q = 0.0;
        end
        i_fb_i = clamp(GM_FB * v_int_i, I_FB_MAX);
        i_fb_q = clamp(GM_FB * v_int_q, I_FB_MAX);

        // outputs about VCM, supply currents
        vcm   = VCM_RATIO * (vdda - vss);
        outp  = vcm + 0.5 * v_out;
        outn  = vcm - 0.5 * v_out;
        idd_a = I_VDDA;
        idd_d = I_VDDD;
    end

endmodule
