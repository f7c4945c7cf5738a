//------------------------------------------------------------------------------
// pipeline_tb.sv   coherent sine into the pipeline, codes to file
//------------------------------------------------------------------------------
// Run with +codes=FILE. The default input is 409 cycles in 4096 samples at
// 10 MS/s (0.9985 MHz) with 0.9441 V amplitude, which is -0.5 dBFS of the
// +/-1 V differential span.
`timescale 1ns/1ps

module pipeline_tb #(
    parameter real    VREF_V            = 1.0,
    parameter real    THRESHOLD_HIGH_V  = 0.25,
    parameter real    THRESHOLD_LOW_V   = -0.25,
    parameter real    OPEN_LOOP_GAIN_DB = 80.0,
    parameter real    FEEDBACK_FACTOR   = 0.45,
    parameter real    CAP_RATIO         = 1.0,
    parameter real    LINEAR_TAU_NS     = 3.2,
    parameter real    SLEW_V_PER_NS     = 0.2,
    parameter real    DELAY_NS          = 1.0,
    parameter real    AMPLIFY_NS        = 47.0,
    parameter real    OFFSET_MV         = 0.0,
    parameter real    NOISE_UV          = 0.0,
    parameter integer SEED              = 1,

    parameter integer SAMPLES           = 4096,
    parameter integer CYCLES            = 409,
    parameter real    AMPLITUDE_V       = 0.9441,
    parameter real    SAMPLE_RATE_MHZ   = 10.0
);

    localparam integer STAGES     = 7;
    localparam integer FLASH_BITS = 3;
    localparam integer BITS       = STAGES + FLASH_BITS;
    localparam real    PERIOD_NS  = 1.0e3 / SAMPLE_RATE_MHZ;
    localparam real    PI         = 3.14159265358979;

    logic                  clk = 1'b0;
    real                   vin = 0.0;
    real                   level [0:STAGES];
    logic [STAGES:1]       dh;
    logic [STAGES:1]       dl;
    logic [FLASH_BITS-1:0] flash;

    pipeline #(
        .STAGES            (STAGES),
        .FLASH_BITS        (FLASH_BITS),
        .VREF_V            (VREF_V),
        .THRESHOLD_HIGH_V  (THRESHOLD_HIGH_V),
        .THRESHOLD_LOW_V   (THRESHOLD_LOW_V),
        .OPEN_LOOP_GAIN_DB (OPEN_LOOP_GAIN_DB),
        .FEEDBACK_FACTOR   (FEEDBACK_FACTOR),
        .CAP_RATIO         (CAP_RATIO),
        .LINEAR_TAU_NS     (LINEAR_TAU_NS),
        .SLEW_V_PER_NS     (SLEW_V_PER_NS),
        .DELAY_NS          (DELAY_NS),
        .AMPLIFY_NS        (AMPLIFY_NS),
        .OFFSET_MV         (OFFSET_MV),
        .NOISE_UV          (NOISE_UV),
        .SEED              (SEED)
    ) dut (
        .clk   (clk),
        .vin   (vin),
        .level (level),
        .dh    (dh),
        .dl    (dl),
        .flash (flash)
    );

    //--------------------------------------------------------------------------
    // input
    //--------------------------------------------------------------------------
    // The phase is reduced in integers first, because CYCLES * n overflows
    // 32 bits on long records.
    function automatic real sine(input integer n);
        longint phase;

        phase = longint'(CYCLES) * n % SAMPLES;
        return AMPLITUDE_V * $sin(2.0 * PI * phase / SAMPLES);
    endfunction

    //--------------------------------------------------------------------------
    // codes filed by sample
    //--------------------------------------------------------------------------
    // Stage k decides sample n at clock n + k - 1 and the flash at clock
    // n + STAGES. A stage code is dh + dl, so 0, 1 or 2 for D = -1, 0, +1.
    logic [1:0]            stage_code [1:STAGES][0:SAMPLES-1];
    logic [FLASH_BITS-1:0] flash_code [0:SAMPLES-1];

    task automatic file_codes(input integer cycle);
        integer n;

        for (int k = 1; k <= STAGES; k++) begin
            n = cycle - k + 1;
            if (n >= 0 && n < SAMPLES)
                stage_code[k][n] = {1'b0, dh[k]} + {1'b0, dl[k]};
        end
        n = cycle - STAGES;
        if (n >= 0)
            flash_code[n] = flash;
    endtask

    //--------------------------------------------------------------------------
    // digital correction
    //--------------------------------------------------------------------------
    // Neighbouring stages overlap by one bit, so stage k is weighted
    // 2^(BITS - 1 - k) and the flash 1.
    function automatic logic [BITS-1:0] corrected(input integer n);
        logic [BITS-1:0] sum;

        sum = flash_code[n];
        for (int k = 1; k <= STAGES; k++)
            sum += stage_code[k][n] << (BITS - 1 - k);
        return sum;
    endfunction

    //--------------------------------------------------------------------------
    // run
    //--------------------------------------------------------------------------
    string  path;
    integer file;
    logic [BITS-1:0] code;

    initial begin
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "no output file, run with +codes=FILE");

        for (int cycle = 0; cycle < SAMPLES + STAGES; cycle++) begin
            vin = sine(cycle);
            #(PERIOD_NS / 2.0) clk = 1'b1;
            #(PERIOD_NS / 2.0) clk = 1'b0;

            for (int k = 1; k <= STAGES; k++)
                if (level[k] != level[k])
                    $fatal(1, "residue of stage %0d is NaN at clock %0d", k, cycle);
            file_codes(cycle);
        end

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        for (int n = 0; n < SAMPLES; n++) begin
            code = corrected(n);
            if ($isunknown(code))
                $fatal(1, "code of sample %0d is unknown", n);
            $fdisplay(file, "%0d", code);
        end
        $fclose(file);
        $finish;
    end

endmodule
