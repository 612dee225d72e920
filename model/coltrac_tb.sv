// Self-checking testbench of the Coltrac model, with the sweeps its bench reads.
`timescale 1ns / 1ps

module coltrac_tb #(
    // Defaults are a test set that gives every term a visible share.
    parameter real VX_OFFSET   = 0.5e-3,
    parameter real R_X         = 1.5,
    parameter real IZ_OFFSET   = 0.3e-6,
    parameter real GAIN_ERROR  = 0.004,
    parameter real RESIDUAL_P2 = 0.2e-6,
    parameter real RESIDUAL_P3 = -0.1e-6,
    parameter real RESIDUAL_P4 = 0.05e-6,
    parameter real RESIDUAL_P5 = 0.02e-6,
    parameter real F0          = 20.0e6,
    parameter real Q           = 0.7,
    parameter real IQ_CODE0    = 150.0e-6,
    parameter real IQ_CODE1    = 180.0e-6,
    parameter real IQ_CODE2    = 210.0e-6,
    parameter real IQ_CODE3    = 240.0e-6,
    parameter real TSTEP_NS    = 0.5,
    parameter real SWEEP_STEP  = 0.5e-6,   // A, printed sweep with +sweep
    parameter real THD_FREQ    = 100.0e3,  // Hz, printed record with +thd
    parameter real THD_AMPL    = 100.0e-6  // A
);

    localparam real FULL_SCALE = 200.0e-6;
    localparam real PI = 3.14159265358979323846;

    real ix, vy, vx, iz, idd;
    logic [1:0] code;

    coltrac #(
        .VX_OFFSET(VX_OFFSET), .R_X(R_X), .IZ_OFFSET(IZ_OFFSET), .GAIN_ERROR(GAIN_ERROR),
        .RESIDUAL_P2(RESIDUAL_P2), .RESIDUAL_P3(RESIDUAL_P3),
        .RESIDUAL_P4(RESIDUAL_P4), .RESIDUAL_P5(RESIDUAL_P5),
        .F0(F0), .Q(Q),
        .IQ_CODE0(IQ_CODE0), .IQ_CODE1(IQ_CODE1), .IQ_CODE2(IQ_CODE2), .IQ_CODE3(IQ_CODE3),
        .TSTEP_NS(TSTEP_NS)
    ) dut (.ix(ix), .vy(vy), .code(code), .vx(vx), .iz(iz), .idd(idd));

    integer checks = 0;
    integer failures = 0;

    task automatic check(input string name, input real value, input real expected, input real tolerance);
        checks = checks + 1;
        if (!(value - expected <= tolerance && expected - value <= tolerance)) begin
            failures = failures + 1;
            $display("FAIL %s: %.9e against %.9e (tolerance %.3e)", name, value, expected, tolerance);
        end
    endtask

    // EXPECTED FIGURES
    // The same equations as the model, written as powers of u.
    function automatic real expected_iz(input real current);
        real u, p2, p3, p4, p5;
        u = current / FULL_SCALE;
        u = (u > 1.0) ? 1.0 : ((u < -1.0) ? -1.0 : u);
        p2 = 1.5 * u ** 2 - 0.5;
        p3 = 2.5 * u ** 3 - 1.5 * u;
        p4 = 4.375 * u ** 4 - 3.75 * u ** 2 + 0.375;
        p5 = 7.875 * u ** 5 - 8.75 * u ** 3 + 1.875 * u;
        return IZ_OFFSET - (1.0 + GAIN_ERROR) * current
             + RESIDUAL_P2 * p2 + RESIDUAL_P3 * p3 + RESIDUAL_P4 * p4 + RESIDUAL_P5 * p5;
    endfunction

    // Error left t seconds after a step, from 1 with zero slope, by the poles' own form
    function automatic real step_left(input real t);
        real w0, sigma, root, p1, p2;
        w0 = 2.0 * PI * F0;
        sigma = w0 / (2.0 * Q);
        root = sigma * sigma - w0 * w0;
        if (root < -1.0e-6 * w0 * w0) begin
            root = $sqrt(-root);
            return $exp(-sigma * t) * ($cos(root * t) + sigma / root * $sin(root * t));
        end else if (root > 1.0e-6 * w0 * w0) begin
            p1 = sigma - $sqrt(root);
            p2 = sigma + $sqrt(root);
            return (p2 * $exp(-p1 * t) - p1 * $exp(-p2 * t)) / (p2 - p1);
        end
        return $exp(-sigma * t) * (1.0 + sigma * t);
    endfunction

    function automatic real gain_at(input real freq);
        real x;
        x = freq / F0;
        return 1.0 / $sqrt((1.0 - x * x) ** 2 + (x / Q) ** 2);
    endfunction

    function automatic real f3db();
        real b;
        b = 1.0 - 1.0 / (2.0 * Q * Q);
        return F0 * $sqrt(b + $sqrt(b * b + 1.0));
    endfunction

    // Time for the slower decay to fall by e^-40, in whole steps to keep the inputs off the updates
    function automatic real settle_ns();
        real w0, sigma, root;
        w0 = 2.0 * PI * F0;
        sigma = w0 / (2.0 * Q);
        root = sigma * sigma - w0 * w0;
        if (root > 0.0) sigma = sigma - $sqrt(root);
        return TSTEP_NS * $ceil(40.0 / sigma * 1.0e9 / TSTEP_NS);
    endfunction

    // Slope of the static transfer at Ix = 0
    function automatic real small_signal_gain();
        return -(1.0 + GAIN_ERROR) + (1.875 * RESIDUAL_P5 - 1.5 * RESIDUAL_P3) / FULL_SCALE;
    endfunction

    // Peak of the Iz swing for a sine of amplitude 0.1 full scale, over its last periods
    task automatic sine_gain(input real freq, output real gain);
        real period_ns, start, amplitude, high, low;
        integer k, steps;
        amplitude = 0.1 * FULL_SCALE;
        period_ns = 1.0e9 / freq;
        steps = $rtoi(60.0 * period_ns / TSTEP_NS);
        start = $realtime;
        high = -1.0;
        low = 1.0;
        for (k = 0; k < steps; k++) begin
            ix = amplitude * $sin(2.0 * PI * freq * ($realtime - start) * 1.0e-9);
            #(TSTEP_NS);
            if (k > steps / 2) begin
                high = (iz > high) ? iz : high;
                low = (iz < low) ? iz : low;
            end
        end
        ix = 0.0;
        #(settle_ns());
        gain = (high - low) / 2.0 / amplitude / (small_signal_gain() < 0.0 ? -small_signal_gain() : small_signal_gain());
    endtask

    real current, start, expected, gain;
    integer k, n, points;

    initial begin
        ix = 0.0;
        vy = 1.6;
        code = 2'd1;

        // Inputs change half a step off the model's updates, so no update races them.
        #(TSTEP_NS / 2.0);
        #(settle_ns());

        // STATIC TRANSFER
        for (k = -25; k <= 25; k++) begin
            current = k * 10.0e-6;
            ix = current;
            #(settle_ns());
            check($sformatf("iz at %.0f uA", current * 1e6), iz, expected_iz(current), 1.0e-12);
        end

        // X PORT
        for (n = 0; n < 2; n++) begin
            vy = (n == 0) ? 1.2 : 2.0;
            for (k = -1; k <= 1; k++) begin
                ix = k * FULL_SCALE;
                #(TSTEP_NS);
                check($sformatf("vx at %.1f V, %.0f uA", vy, ix * 1e6), vx, vy + VX_OFFSET + R_X * ix, 1.0e-12);
            end
        end
        vy = 1.6;

        // QUIESCENT CURRENT
        for (n = 0; n < 4; n++) begin
            code = n[1:0];
            #(TSTEP_NS);
            expected = (n == 0) ? IQ_CODE0 : (n == 1) ? IQ_CODE1 : (n == 2) ? IQ_CODE2 : IQ_CODE3;
            check($sformatf("idd at code %0d", n), idd, expected, 1.0e-15);
        end
        code = 2'd1;

        // STEP RESPONSE
        // From 0 to +100 uA; the update after the change covers the step before it.
        ix = 0.0;
        #(settle_ns());
        ix = 100.0e-6;
        start = $realtime;
        for (k = 1; k <= 4; k++) begin
            n = $rtoi((k / 2.0) / F0 * 1.0e9 / TSTEP_NS);
            #(start + (n - 0.25) * TSTEP_NS - $realtime);
            expected = expected_iz(100.0e-6) + (expected_iz(0.0) - expected_iz(100.0e-6)) * step_left(n * TSTEP_NS * 1.0e-9);
            check($sformatf("step at %0d steps", n), iz, expected, 1.0e-11);
        end
        ix = 0.0;
        #(settle_ns());

        // BANDWIDTH
        sine_gain(F0 / 10.0, gain);
        check("gain at F0/10", gain, gain_at(F0 / 10.0), 0.01);
        sine_gain(f3db(), gain);
        check("gain at the -3 dB frequency", gain, 1.0 / $sqrt(2.0), 0.01);

        $display("checks %0d failures %0d", checks, failures);

        // SWEEP
        if ($test$plusargs("sweep")) begin
            points = $rtoi(FULL_SCALE / SWEEP_STEP + 0.5);
            for (k = -points; k <= points; k++) begin
                ix = k * SWEEP_STEP;
                #(settle_ns());
                $display("sweep %.6e %.17e", ix, iz);
            end
        end

        // THD RECORD
        // Six periods, the first dropped by the reader, a sample every 20 steps
        if ($test$plusargs("thd")) begin
            start = $realtime;
            points = $rtoi(6.0e9 / THD_FREQ / TSTEP_NS);
            for (k = 0; k < points; k++) begin
                ix = THD_AMPL * $sin(2.0 * PI * THD_FREQ * ($realtime - start) * 1.0e-9);
                #(TSTEP_NS);
                if (k % 20 == 0) $display("wave %.6e %.17e %.17e", ($realtime - start) * 1.0e-9, ix, iz);
            end
        end

        $finish;
    end

endmodule
