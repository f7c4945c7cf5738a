//------------------------------------------------------------------------------
// stage_run.sv   stage model over a file of input levels
//------------------------------------------------------------------------------
// Reads one differential input level a line from +levels, writes level,
// residue and code a line to +out, then the settling time of a full-scale
// step of the model to 0.05 %.
`timescale 1ns/1ps

module stage_run;

    parameter real    VREF_V            = 1.0;
    parameter real    THRESHOLD_HIGH_V  = 0.25;
    parameter real    THRESHOLD_LOW_V   = -0.25;
    parameter real    OPEN_LOOP_GAIN_DB = 80.0;
    parameter real    FEEDBACK_FACTOR   = 0.45;
    parameter real    CAP_RATIO         = 1.0;
    parameter real    LINEAR_TAU_NS     = 3.2;
    parameter real    SLEW_V_PER_NS     = 0.2;
    parameter real    DELAY_NS          = 1.0;
    parameter real    AMPLIFY_NS        = 47.0;
    parameter real    OFFSET_MV         = 0.0;
    parameter real    NOISE_UV          = 0.0;
    parameter integer SEED              = 1;

    // settling record of the step, as in the transistor bench
    localparam real STEP_V      = 1.0;
    localparam real RECORD_NS   = 200.0;
    localparam real FINAL_NS    = 10.0;
    localparam real TIME_STEP   = 0.01;
    localparam real TOLERANCE   = 5.0e-4;

    logic clk = 1'b0;
    real  vin = 0.0;
    real  residue;
    logic dh, dl;

    stage #(
        .VREF_V(VREF_V), .THRESHOLD_HIGH_V(THRESHOLD_HIGH_V), .THRESHOLD_LOW_V(THRESHOLD_LOW_V),
        .OPEN_LOOP_GAIN_DB(OPEN_LOOP_GAIN_DB), .FEEDBACK_FACTOR(FEEDBACK_FACTOR),
        .CAP_RATIO(CAP_RATIO), .LINEAR_TAU_NS(LINEAR_TAU_NS), .SLEW_V_PER_NS(SLEW_V_PER_NS),
        .DELAY_NS(DELAY_NS), .AMPLIFY_NS(AMPLIFY_NS), .OFFSET_MV(OFFSET_MV),
        .NOISE_UV(NOISE_UV), .SEED(SEED)
    ) dut (
        .clk(clk), .vin(vin), .residue(residue), .dh(dh), .dl(dl)
    );

    string  levels_file, out_file;
    integer levels, out, code;
    integer count = 0;
    real    level;

    //--------------------------------------------------------------------------
    // settling time of the model's own step response
    //--------------------------------------------------------------------------
    function automatic real settling_ns();
        real target, final_value, sum, t, band, last_outside;
        integer samples;

        target = dut.target(STEP_V, dut.decision(STEP_V));
        sum = 0.0;
        samples = 0;
        for (t = RECORD_NS - FINAL_NS; t <= RECORD_NS; t = t + TIME_STEP) begin
            sum = sum + dut.settled(target, t);
            samples = samples + 1;
        end
        final_value = sum / samples;
        band = TOLERANCE * ((final_value < 0.0) ? -final_value : final_value);

        last_outside = 0.0;
        for (t = 0.0; t <= RECORD_NS; t = t + TIME_STEP) begin
            if (dut.settled(target, t) - final_value > band
                || final_value - dut.settled(target, t) > band)
                last_outside = t + TIME_STEP;
        end
        return last_outside;
    endfunction

    //--------------------------------------------------------------------------
    // levels
    //--------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("levels=%s", levels_file) || !$value$plusargs("out=%s", out_file))
            $fatal(1, "usage: vvp stage_run +levels=FILE +out=FILE");
        levels = $fopen(levels_file, "r");
        if (levels == 0)
            $fatal(1, "cannot read %s", levels_file);
        out = $fopen(out_file, "w");
        if (out == 0)
            $fatal(1, "cannot write %s", out_file);

        while ($fscanf(levels, "%f\n", level) == 1) begin
            vin = level;
            #10 clk = 1'b1;
            #10 clk = 1'b0;
            if ($isunknown({dh, dl}) || residue != residue)
                $fatal(1, "unknown code or NaN residue at level %f", level);
            code = dh ? 1 : (dl ? 0 : -1);
            $fdisplay(out, "%.9f %.9f %0d", level, residue, code);
            count = count + 1;
        end
        if (!$feof(levels))
            $fatal(1, "%s holds a line that is not a number", levels_file);
        if (count == 0)
            $fatal(1, "%s holds no level", levels_file);

        $fdisplay(out, "t_settle_ns %.4f", settling_ns());
        $fclose(out);
        $finish;
    end

endmodule
