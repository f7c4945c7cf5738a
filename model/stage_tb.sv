//------------------------------------------------------------------------------
// stage_tb.sv   self-checking testbench of the stage model
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module stage_tb;

    localparam real TOLERANCE_V = 1.0e-6;

    logic clk = 1'b0;
    real  vin = 0.0;
    integer errors = 0;

    //--------------------------------------------------------------------------
    // models under test
    //--------------------------------------------------------------------------
    // ideal: gain of two, ideal thresholds, settled
    real  residue_ideal;
    logic dh_ideal, dl_ideal;
    stage #(.OPEN_LOOP_GAIN_DB(200.0), .LINEAR_TAU_NS(0.016), .SLEW_V_PER_NS(1.0e3),
            .DELAY_NS(0.0)) ideal (
        .clk(clk), .vin(vin), .residue(residue_ideal), .dh(dh_ideal), .dl(dl_ideal));

    // finite gain: loop gain 500
    real  residue_finite;
    logic dh_finite, dl_finite;
    stage #(.OPEN_LOOP_GAIN_DB(60.0), .FEEDBACK_FACTOR(0.5), .LINEAR_TAU_NS(0.016),
            .SLEW_V_PER_NS(1.0e3), .DELAY_NS(0.0)) finite (
        .clk(clk), .vin(vin), .residue(residue_finite), .dh(dh_finite), .dl(dl_finite));

    // slew-limited over the whole amplify phase
    real  residue_slew;
    logic dh_slew, dl_slew;
    stage #(.OPEN_LOOP_GAIN_DB(200.0), .LINEAR_TAU_NS(1.6), .SLEW_V_PER_NS(0.01),
            .DELAY_NS(1.0)) slew (
        .clk(clk), .vin(vin), .residue(residue_slew), .dh(dh_slew), .dl(dl_slew));

    // offset and shifted thresholds
    real  residue_offset;
    logic dh_offset, dl_offset;
    stage #(.OPEN_LOOP_GAIN_DB(200.0), .LINEAR_TAU_NS(0.016), .SLEW_V_PER_NS(1.0e3),
            .DELAY_NS(0.0), .OFFSET_MV(2.0), .THRESHOLD_HIGH_V(0.3),
            .THRESHOLD_LOW_V(-0.2)) offset (
        .clk(clk), .vin(vin), .residue(residue_offset), .dh(dh_offset), .dl(dl_offset));

    // noise of 1 mV rms at the input
    real  residue_noisy;
    logic dh_noisy, dl_noisy;
    stage #(.OPEN_LOOP_GAIN_DB(200.0), .LINEAR_TAU_NS(0.016), .SLEW_V_PER_NS(1.0e3),
            .DELAY_NS(0.0), .NOISE_UV(1000.0), .SEED(7)) noisy (
        .clk(clk), .vin(vin), .residue(residue_noisy), .dh(dh_noisy), .dl(dl_noisy));

    //--------------------------------------------------------------------------
    // checks
    //--------------------------------------------------------------------------
    function automatic integer expected_code(input real level, input real high, input real low);
        return (level > high) ? 1 : ((level < low) ? -1 : 0);
    endfunction

    function automatic integer pin_code(input logic dh, input logic dl);
        return dh ? 1 : (dl ? 0 : -1);
    endfunction

    task automatic check(input string name, input real got, input real want,
                         input logic dh, input logic dl, input integer code);
        // Icarus reads $isunknown of a concatenation of task arguments as
        // unknown, so each pin is tested on its own.
        if ($isunknown(dh) || $isunknown(dl) || got != got) begin
            $display("FAIL %s: unknown code or NaN residue at %f V", name, vin);
            errors = errors + 1;
        end else begin
            if (pin_code(dh, dl) != code || (dh && !dl)) begin
                $display("FAIL %s: code %b%b at %f V, %0d expected", name, dh, dl, vin, code);
                errors = errors + 1;
            end
            if (got - want > TOLERANCE_V || want - got > TOLERANCE_V) begin
                $display("FAIL %s: residue %.7f V at %f V, %.7f V expected", name, got, vin, want);
                errors = errors + 1;
            end
        end
    endtask

    task automatic convert(input real level);
        vin = level;
        #10 clk = 1'b1;
        #10 clk = 1'b0;
    endtask

    //--------------------------------------------------------------------------
    // levels
    //--------------------------------------------------------------------------
    real    levels [0:10] = '{-1.0, -0.6, -0.26, -0.24, -0.1, 0.0, 0.1, 0.24, 0.26, 0.6, 1.0};
    real    closed, sum, sum_square, mean, sigma;
    integer code, k;

    initial begin
        closed = 500.0 / 501.0;
        foreach (levels[i]) begin
            convert(levels[i]);

            code = expected_code(vin, 0.25, -0.25);
            check("ideal", residue_ideal, 2.0 * vin - code, dh_ideal, dl_ideal, code);
            check("finite", residue_finite, (2.0 * vin - code) * closed, dh_finite, dl_finite, code);
            check("noisy", residue_noisy, residue_noisy, dh_noisy, dl_noisy, code);

            // 0.01 V/ns for 46 ns: steps of 0.48 V and more are still slewing,
            // steps of 0.2 V and less have settled
            if (2.0 * vin - code > 0.47)
                check("slew", residue_slew, 0.46, dh_slew, dl_slew, code);
            else if (2.0 * vin - code < -0.47)
                check("slew", residue_slew, -0.46, dh_slew, dl_slew, code);
            else
                check("slew", residue_slew, 2.0 * vin - code, dh_slew, dl_slew, code);

            code = expected_code(vin, 0.3, -0.2);
            check("offset", residue_offset, 2.0 * vin - code + 2.0e-3, dh_offset, dl_offset, code);
        end

        // noise: 400 conversions at 0.1 V, residue sigma 2 mV
        sum = 0.0;
        sum_square = 0.0;
        for (k = 0; k < 400; k = k + 1) begin
            convert(0.1);
            sum = sum + residue_noisy;
            sum_square = sum_square + residue_noisy * residue_noisy;
        end
        mean = sum / 400.0;
        sigma = $sqrt(sum_square / 400.0 - mean * mean);
        if (mean < 0.2 - 0.5e-3 || mean > 0.2 + 0.5e-3 || sigma < 1.7e-3 || sigma > 2.3e-3) begin
            $display("FAIL noisy: mean %.5f V and sigma %.5f V, 0.2 V and 0.002 V expected",
                     mean, sigma);
            errors = errors + 1;
        end

        if (errors > 0)
            $fatal(1, "stage model: %0d checks failed", errors);
        $display("stage model: every check passed (%0d levels, 400 noise samples)", $size(levels));
        $finish;
    end

endmodule
