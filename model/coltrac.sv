// Real-number model of Coltrac, the class-AB CCII- column read-out.
`timescale 1ns / 1ps

module coltrac #(
    // Defaults are the model bench's fit at tt_3v3_27c; each corner's set is in its run folder.

    // X PORT
    parameter real VX_OFFSET   = 0.416e-3,  // V, Vx - Vy at Ix = 0
    parameter real R_X         = 0.896,     // Ohm, dVx/dIx at Ix = 0

    // CURRENT GAIN
    parameter real IZ_OFFSET   = -5.69e-9,  // A, P0 term of Iz
    parameter real GAIN_ERROR  = -1.09e-5,  // P1 term of Iz is -(1 + GAIN_ERROR) Ix

    // RESIDUAL, Legendre terms in Ix / 200 uA
    parameter real RESIDUAL_P2 = -9.48e-9,  // A
    parameter real RESIDUAL_P3 = 1.63e-9,   // A
    parameter real RESIDUAL_P4 = 1.91e-9,   // A
    parameter real RESIDUAL_P5 = 0.12e-9,   // A

    // BANDWIDTH, two poles
    parameter real F0          = 25.23e6,   // Hz, natural frequency
    parameter real Q           = 0.500,

    // QUIESCENT RAIL CURRENT BY CODE
    parameter real IQ_CODE0    = 131.1e-6,  // A
    parameter real IQ_CODE1    = 179.0e-6,  // A
    parameter real IQ_CODE2    = 226.8e-6,  // A
    parameter real IQ_CODE3    = 274.7e-6,  // A

    parameter real TSTEP_NS    = 0.5        // ns, update step
) (
    input  real        ix,                 // A, column current into X
    input  real        vy,                 // V
    input  logic [1:0] code,               // {CTL1, CTL0}
    output real        vx,                 // V
    output real        iz,                 // A, into Z
    output real        idd                 // A, 3.3 V rail less IREF and the load
);

    localparam real FULL_SCALE = 200.0e-6;
    localparam real PI = 3.14159265358979323846;

    // STATIC TRANSFER
    // The residual is held at its end value beyond full scale, where the sweep stops.
    function automatic real static_iz(input real current);
        real u;
        u = current / FULL_SCALE;
        if (u > 1.0) u = 1.0;
        if (u < -1.0) u = -1.0;
        return IZ_OFFSET - (1.0 + GAIN_ERROR) * current
             + RESIDUAL_P2 * (3.0 * u * u - 1.0) / 2.0
             + RESIDUAL_P3 * (5.0 * u * u * u - 3.0 * u) / 2.0
             + RESIDUAL_P4 * (35.0 * u * u * u * u - 30.0 * u * u + 3.0) / 8.0
             + RESIDUAL_P5 * (63.0 * u * u * u * u * u - 70.0 * u * u * u + 15.0 * u) / 8.0;
    endfunction

    // X PORT AND RAIL
    assign vx = vy + VX_OFFSET + R_X * ix;
    assign idd = (code == 2'd0) ? IQ_CODE0 :
                 (code == 2'd1) ? IQ_CODE1 :
                 (code == 2'd2) ? IQ_CODE2 : IQ_CODE3;

    // TWO-POLE RESPONSE
    // Iz'' = w0^2 (static_iz - Iz) - (w0 / Q) Iz', stepped with the exact transition
    // matrix for an input held over one step, so the step size sets no error.
    real phi11, phi12, phi21, phi22;
    real level, slope;

    initial begin : transition
        real h, w0, sigma, damping, wd, c, s, decay;
        h = TSTEP_NS * 1.0e-9;
        w0 = 2.0 * PI * F0;
        sigma = w0 / (2.0 * Q);
        damping = 1.0 - 1.0 / (4.0 * Q * Q);
        if (damping > 0.0) begin
            wd = w0 * $sqrt(damping);
            c = $cos(wd * h);
            s = $sin(wd * h) / wd;
        end else if (damping < 0.0) begin
            wd = w0 * $sqrt(-damping);
            c = ($exp(wd * h) + $exp(-wd * h)) / 2.0;
            s = ($exp(wd * h) - $exp(-wd * h)) / (2.0 * wd);
        end else begin
            c = 1.0;
            s = h;
        end
        decay = $exp(-sigma * h);
        phi11 = decay * (c + sigma * s);
        phi12 = decay * s;
        phi21 = -decay * w0 * w0 * s;
        phi22 = decay * (c - sigma * s);

        level = static_iz(0.0);
        slope = 0.0;
        iz = level;
    end

    always #(TSTEP_NS) begin : step
        real target, error;
        target = static_iz(ix);
        error = level - target;
        level = target + phi11 * error + phi12 * slope;
        slope = phi21 * error + phi22 * slope;
        iz = level;
    end

endmodule
