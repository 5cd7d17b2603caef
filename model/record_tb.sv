// Record bench of the Quevix mixer model: two RF tones and an LO in, if_out to a text file.
`timescale 1ps / 1fs
module record_tb #(
    parameter real GAIN = 1.0,       // 1/V
    parameter real C3 = 0.0,         // 1/V^2
    parameter real OFFSET = 0.0,     // V
    parameter real POLE_HZ = 1.0e9,
    parameter real T_WAKE_NS = 0.0,
    parameter real STEP_PS = 1.0,
    parameter real RF1_HZ = 2.45e9,
    parameter real RF1_V = 0.01,     // V peak at the pins
    parameter real RF2_HZ = 2.451e9,
    parameter real RF2_V = 0.0,      // V peak at the pins, 0 for one tone
    parameter real LO_HZ = 2.448e9,
    parameter real LO_V = 0.3,       // V peak at the pins
    parameter real STOP_NS = 1000.0, // end of the record
    parameter real SAMPLE_PS = 100.0 // time between rows
);

    localparam real TWO_PI = 6.283185307179586;
    localparam integer MIN_STEPS_PER_PERIOD = 10;

    real rf;
    real lo;
    real if_out;
    logic pd;

    quevix_mixer #(
        .GAIN(GAIN), .C3(C3), .OFFSET(OFFSET), .POLE_HZ(POLE_HZ), .T_WAKE_NS(T_WAKE_NS),
        .STEP_PS(STEP_PS)
    ) dut (
        .rf_in(rf), .lo_in(lo), .pd(pd), .if_out(if_out)
    );

    function automatic bit whole_fs(input real ps);
        real fs;
        fs = ps * 1000.0;
        whole_fs = (fs >= 1.0) && (fs - $floor(fs + 0.5) < 1.0e-6)
                   && ($floor(fs + 0.5) - fs < 1.0e-6);
    endfunction

    function automatic bit too_coarse(input real freq_hz, input real peak_v);
        too_coarse = (peak_v != 0.0) && (freq_hz * STEP_PS * 1.0e-12 * MIN_STEPS_PER_PERIOD > 1.0);
    endfunction

    // The stimulus is written with nonblocking assignments, so the model's
    // update at each step reads the value held over the step before it.
    real t;  // s
    initial begin
        pd = 1'b0;  // awake for the whole record
        forever begin
            t = $realtime * 1.0e-12;
            rf <= RF1_V * $cos(TWO_PI * RF1_HZ * t) + RF2_V * $cos(TWO_PI * RF2_HZ * t);
            lo <= LO_V * $cos(TWO_PI * LO_HZ * t);
            #(STEP_PS);
        end
    end

    string path;
    integer file;
    integer rows;
    integer row;
    real row_time;  // s
    initial begin
        if (!$value$plusargs("out=%s", path) || path == "")
            $fatal(1, "record_tb: +out=PATH is required");
        if (!whole_fs(STEP_PS) || !whole_fs(SAMPLE_PS))
            $fatal(1, "record_tb: STEP_PS %g and SAMPLE_PS %g must be whole numbers of fs",
                   STEP_PS, SAMPLE_PS);
        if (!(STOP_NS > 0.0) || !(POLE_HZ > 0.0))
            $fatal(1, "record_tb: STOP_NS %g and POLE_HZ %g must be positive", STOP_NS, POLE_HZ);
        if (!(T_WAKE_NS >= 0.0))
            $fatal(1, "record_tb: T_WAKE_NS %g must not be negative", T_WAKE_NS);
        if (too_coarse(RF1_HZ, RF1_V) || too_coarse(RF2_HZ, RF2_V) || too_coarse(LO_HZ, LO_V))
            $fatal(1, "record_tb: STEP_PS %g gives fewer than %0d steps a period of a tone",
                   STEP_PS, MIN_STEPS_PER_PERIOD);
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "record_tb: cannot open %s", path);
        $display("record_tb: GAIN=%.9e C3=%.9e OFFSET=%.9e", GAIN, C3, OFFSET);
        $display("record_tb: POLE_HZ=%.9e T_WAKE_NS=%.9e STEP_PS=%.9e", POLE_HZ, T_WAKE_NS,
                 STEP_PS);
        $display("record_tb: RF1_HZ=%.9e RF1_V=%.9e RF2_HZ=%.9e RF2_V=%.9e LO_HZ=%.9e LO_V=%.9e",
                 RF1_HZ, RF1_V, RF2_HZ, RF2_V, LO_HZ, LO_V);
        $display("record_tb: STOP_NS=%.9e SAMPLE_PS=%.9e", STOP_NS, SAMPLE_PS);
        $fdisplay(file, "time if_out");
        // one row at time 0 and one at every SAMPLE_PS up to STOP_NS
        rows = $rtoi($floor(STOP_NS * 1000.0 / SAMPLE_PS + 1.0e-9)) + 1;
        for (row = 0; row < rows; row = row + 1) begin
            // $fstrobe writes after the model's update at this time point,
            // and Icarus takes only plain variables in it
            row_time = $realtime * 1.0e-12;
            $fstrobe(file, "%.9e %.9e", row_time, if_out);
            if (row < rows - 1) #(SAMPLE_PS);
        end
        #0.001;
        $fclose(file);
        $display("record_tb: %0d rows to %s", rows, path);
        $finish;
    end

endmodule
