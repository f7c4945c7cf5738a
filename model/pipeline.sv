//------------------------------------------------------------------------------
// pipeline.sv   chain of stage models ending in a flash
//------------------------------------------------------------------------------
// Only the first stage is designed, so every later stage takes its parameters.
// Stage k draws its noise from seed SEED + k - 1.
`timescale 1ns/1ps

module pipeline #(
    parameter integer STAGES            = 7,
    parameter integer FLASH_BITS        = 3,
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
    parameter integer SEED              = 1
) (
    input  logic                  clk,
    input  real                   vin,
    output real                   level [0:STAGES],   // vin, then each residue
    output logic [STAGES:1]       dh,
    output logic [STAGES:1]       dl,
    output logic [FLASH_BITS-1:0] flash
);

    localparam integer LEVELS = 1 << FLASH_BITS;

    //--------------------------------------------------------------------------
    // 1.5-bit stages
    //--------------------------------------------------------------------------
    assign level[0] = vin;

    for (genvar k = 1; k <= STAGES; k++) begin : chain
        stage #(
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
            .SEED              (SEED + k - 1)
        ) unit (
            .clk     (clk),
            .vin     (level[k - 1]),
            .residue (level[k]),
            .dh      (dh[k]),
            .dl      (dl[k])
        );
    end

    //--------------------------------------------------------------------------
    // final flash
    //--------------------------------------------------------------------------
    // ideal quantiser over +/-VREF_V, the span of every residue
    function automatic integer quantise(input real residue);
        real scaled;

        scaled = (residue + VREF_V) / (2.0 * VREF_V) * LEVELS;
        if (scaled < 0.0)
            return 0;
        if (scaled >= LEVELS)
            return LEVELS - 1;
        return $rtoi(scaled);
    endfunction

    always @(posedge clk)
        flash <= quantise(level[STAGES]);

endmodule
