// Known-answer testbench of the Quevix mixer model.
`timescale 1ps / 1fs
module quevix_mixer_tb;

    localparam real GAIN = 0.8;       // 1/V
    localparam real C3 = 10.0;        // 1/V^2
    localparam real OFFSET = 0.012;   // V
    localparam real POLE_HZ = 1.0e9;
    localparam real T_WAKE_NS = 2.0;
    localparam real STEP_PS = 1.0;

    localparam real TWO_PI = 6.283185307179586;
    localparam real DT = STEP_PS * 1.0e-12;  // s
    localparam real SETTLE_PS = 20000.0;     // 125 time constants of the pole
    localparam real DC_TOLERANCE = 1.0e-6;   // V
    localparam real POLE_TOLERANCE = 0.02;   // of the expected ratio at the pole
    localparam real BELOW_TOLERANCE = 0.001; // of the expected ratio below the pole
    localparam real TONE_RF = 0.02;          // V, peak of the RF sine
    localparam real TONE_LO = 0.25;          // V, DC LO under the RF sine
    localparam real OFF_TOLERANCE = 1.0e-12; // V, output while powered down
    localparam real RISE_PS = 160.0;         // about one time constant of the pole
    localparam real RISE_TOLERANCE = 0.01;   // of the settled value
    localparam real WAKE_RF = 0.1;           // V
    localparam real WAKE_LO = 0.2;           // V

    real rf;
    real lo;
    real if_out;
    logic pd;
    integer checks = 0;
    integer errors = 0;

    quevix_mixer #(
        .GAIN(GAIN), .C3(C3), .OFFSET(OFFSET), .POLE_HZ(POLE_HZ), .T_WAKE_NS(T_WAKE_NS),
        .STEP_PS(STEP_PS)
    ) dut (
        .rf_in(rf), .lo_in(lo), .pd(pd), .if_out(if_out)
    );

    function automatic real magnitude(input real x);
        magnitude = (x < 0.0) ? -x : x;
    endfunction

    // expected output for DC inputs once the pole has settled
    function automatic real settled(input real x, input real y);
        settled = GAIN * x * y * (1.0 - C3 * x * x) + OFFSET;
    endfunction

    // the comparison is written so that a NaN fails
    task automatic check(input string name, input real value, input real expected,
                         input real tolerance);
        checks = checks + 1;
        if (magnitude(value - expected) <= tolerance) begin
            $display("PASS %s: %.9e, expected %.9e, tolerance %.1e", name, value, expected,
                     tolerance);
        end else begin
            errors = errors + 1;
            $display("FAIL %s: %.9e, expected %.9e, tolerance %.1e", name, value, expected,
                     tolerance);
        end
    endtask

    task automatic hold_dc(input real x, input real y);
        rf <= x;
        lo <= y;
        #(SETTLE_PS);
    endtask

    // Amplitude of if_out at freq_hz, with an RF sine on a DC LO, by quadrature
    // correlation over whole periods after the pole has settled.
    task automatic tone_amplitude(input real freq_hz, input integer periods,
                                  output real amplitude);
        real steps_per_period;
        integer period_steps;
        integer settle_steps;
        integer step;
        real phase;
        real sum_cos;
        real sum_sin;
        steps_per_period = 1.0 / (freq_hz * DT);
        period_steps = $rtoi(steps_per_period + 0.5);
        if (magnitude(steps_per_period - period_steps) > 1.0e-9)
            $fatal(1, "quevix_mixer_tb: %.3e Hz is not a whole number of steps a period",
                   freq_hz);
        settle_steps = $rtoi(SETTLE_PS / STEP_PS + 0.5);
        lo <= TONE_LO;
        sum_cos = 0.0;
        sum_sin = 0.0;
        for (step = 0; step < settle_steps + periods * period_steps; step = step + 1) begin
            phase = TWO_PI * freq_hz * step * DT;
            rf <= TONE_RF * $sin(phase);
            if (step >= settle_steps) begin
                sum_cos = sum_cos + if_out * $cos(phase);
                sum_sin = sum_sin + if_out * $sin(phase);
            end
            #(STEP_PS);
        end
        amplitude = 2.0 * $sqrt(sum_cos ** 2 + sum_sin ** 2) / (periods * period_steps);
    endtask

    real amplitude;
    real dc_amplitude;  // V, the sine's amplitude at if_out with no pole

    initial begin
        rf = 0.0;
        lo = 0.0;
        pd = 1'b0;
        // every read and write of the testbench falls half a step after an update
        #(STEP_PS / 2.0);
        check("start at the offset", if_out, OFFSET, 1.0e-12);

        hold_dc(0.0, 0.0);
        check("offset with both inputs at zero", if_out, OFFSET, DC_TOLERANCE);

        hold_dc(0.05, -0.1);
        check("product rf=+0.05 lo=-0.1", if_out, settled(0.05, -0.1), DC_TOLERANCE);

        hold_dc(-0.1, 0.05);
        check("product rf=-0.1 lo=+0.05", if_out, settled(-0.1, 0.05), DC_TOLERANCE);

        hold_dc(0.15, 0.3);
        check("third-order term rf=0.15 lo=0.3", if_out,
              GAIN * 0.15 * 0.3 * (1.0 - C3 * 0.15 ** 2) + OFFSET, DC_TOLERANCE);

        // past the cubic's peak at 1 / sqrt(3 C3) the output stays at the peak
        hold_dc(-0.4, 0.3);
        check("limit rf=-0.4 lo=0.3", if_out,
              -GAIN * 0.3 * 2.0 / 3.0 / $sqrt(3.0 * C3) + OFFSET, DC_TOLERANCE);

        // the fundamental of x (1 - C3 x^2) for x = A sin is A (1 - 3/4 C3 A^2)
        dc_amplitude = GAIN * TONE_LO * TONE_RF * (1.0 - 0.75 * C3 * TONE_RF ** 2);

        tone_amplitude(POLE_HZ, 20, amplitude);
        check("ratio to the DC gain at the pole", amplitude / dc_amplitude, 1.0 / $sqrt(2.0),
              POLE_TOLERANCE / $sqrt(2.0));

        tone_amplitude(POLE_HZ / 10.0, 10, amplitude);
        check("ratio to the DC gain at a tenth of the pole", amplitude / dc_amplitude,
              1.0 / $sqrt(1.01), BELOW_TOLERANCE / $sqrt(1.01));

        // POWER-DOWN
        // A pole that only decays to zero still shows about the settled value one
        // step after pd rises, so the first check is taken there.
        hold_dc(WAKE_RF, WAKE_LO);
        pd <= 1'b1;
        #(STEP_PS);
        check("zero a step after pd rises", if_out, 0.0, OFF_TOLERANCE);
        #(SETTLE_PS);
        check("zero while powered down", if_out, 0.0, OFF_TOLERANCE);
        pd <= 1'bx;
        #(SETTLE_PS);
        check("zero with pd unknown", if_out, 0.0, OFF_TOLERANCE);
        pd <= 1'b1;
        #(STEP_PS);

        // WAKE
        pd <= 1'b0;
        #(T_WAKE_NS * 1000.0 - STEP_PS);
        check("zero a step before the wake time", if_out, 0.0, OFF_TOLERANCE);
        #(STEP_PS + RISE_PS);
        check("rise from zero one time constant after the wake time", if_out,
              settled(WAKE_RF, WAKE_LO) * (1.0 - $exp(-TWO_PI * POLE_HZ * RISE_PS * 1.0e-12)),
              RISE_TOLERANCE * settled(WAKE_RF, WAKE_LO));
        #(SETTLE_PS);
        check("settled after the wake time", if_out, settled(WAKE_RF, WAKE_LO), DC_TOLERANCE);

        $display("quevix_mixer_tb: %0d checks, %0d failed", checks, errors);
        if (errors != 0) $fatal(1, "quevix_mixer_tb: %0d of %0d checks failed", errors, checks);
        $finish;
    end

endmodule
