// Real-number model of the Quevix mixer: product, third-order term, offset and one output pole.
`timescale 1ps / 1fs
module quevix_mixer #(
    parameter real GAIN = 1.0,      // 1/V
    parameter real C3 = 0.0,        // 1/V^2, third-order term of the RF input
    parameter real OFFSET = 0.0,    // V at the output
    parameter real POLE_HZ = 1.0e9, // output pole
    parameter real STEP_PS = 1.0    // model update step
) (
    input  real rf_in,   // differential RF at the pins, V
    input  real lo_in,   // differential LO at the pins, V
    output real if_out   // differential IF across the load, V
);

    localparam real TWO_PI = 6.283185307179586;
    localparam real DT = STEP_PS * 1.0e-12;  // s
    // exact step of the pole with the target held over the step
    localparam real ALPHA = 1.0 - $exp(-TWO_PI * POLE_HZ * DT);

    // RF beyond the peak of the cubic is held at the peak, so a large input
    // saturates the output instead of folding it back.
    localparam real RF_PEAK = (C3 > 0.0) ? 1.0 / $sqrt(3.0 * C3) : 1.0e30;  // V

    real rf;      // V, RF inside the cubic's range
    real target;  // V, output the pole settles to

    initial if_out = OFFSET;

    // The output is written with a nonblocking assignment, so another block
    // that reads it at an update's time point gets the previous step's value.
    always #(STEP_PS) begin
        rf = (rf_in > RF_PEAK) ? RF_PEAK : (rf_in < -RF_PEAK) ? -RF_PEAK : rf_in;
        target = GAIN * rf * lo_in * (1.0 - C3 * rf ** 2) + OFFSET;
        if_out <= if_out + (target - if_out) * ALPHA;
    end

endmodule
