// Real-number model of the Quevix mixer: product, third-order term, offset, pole and power-down.
`timescale 1ps / 1fs
module quevix_mixer #(
    parameter real GAIN = 1.0,      // 1/V
    parameter real C3 = 0.0,        // 1/V^2, third-order term of the RF input
    parameter real OFFSET = 0.0,    // V at the output
    parameter real POLE_HZ = 1.0e9, // output pole
    parameter real T_WAKE_NS = 0.0, // from pd falling to the output following
    parameter real STEP_PS = 1.0    // model update step
) (
    input  real  rf_in,  // differential RF at the pins, V
    input  real  lo_in,  // differential LO at the pins, V
    input  logic pd,     // power-down, 1 is off
    output real  if_out  // differential IF across the load, V
);

    localparam real TWO_PI = 6.283185307179586;
    localparam real DT = STEP_PS * 1.0e-12;  // s
    // exact step of the pole with the target held over the step
    localparam real ALPHA = 1.0 - $exp(-TWO_PI * POLE_HZ * DT);

    // RF beyond the peak of the cubic is held at the peak, so a large input
    // saturates the output instead of folding it back.
    localparam real RF_PEAK = (C3 > 0.0) ? 1.0 / $sqrt(3.0 * C3) : 1.0e30;  // V

    // The wake time is rounded up to whole steps, so the output is never released
    // early. The small margin keeps an exact multiple of the step from gaining one.
    localparam integer WAKE_STEPS = $rtoi($ceil(T_WAKE_NS * 1000.0 / STEP_PS - 1.0e-6));

    real rf;             // V, RF inside the cubic's range
    real target;         // V, output the pole settles to
    integer wake_left;   // steps until the output follows again

    // A model that starts with pd low is awake at time zero and starts at OFFSET.
    initial begin
        if_out = OFFSET;
        wake_left = 0;
    end

    // The output is written with a nonblocking assignment, so another block
    // that reads it at an update's time point gets the previous step's value.
    always #(STEP_PS) begin
        rf = (rf_in > RF_PEAK) ? RF_PEAK : (rf_in < -RF_PEAK) ? -RF_PEAK : rf_in;
        target = GAIN * rf * lo_in * (1.0 - C3 * rf ** 2) + OFFSET;
        if_out <= if_out + (target - if_out) * ALPHA;

        // POWER-DOWN
        // The zero below overrides the pole update, because the last nonblocking
        // assignment of a step wins, so the pole restarts from zero once the wake
        // time has passed. pd is sampled once a step, so a pulse shorter than
        // STEP_PS can be missed.
        if (pd !== 1'b0) begin  // X or Z counts as powered down
            wake_left = WAKE_STEPS;
            if_out <= 0.0;
        end else if (wake_left > 0) begin
            wake_left = wake_left - 1;
            if_out <= 0.0;
        end
    end

endmodule
