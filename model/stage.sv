//------------------------------------------------------------------------------
// stage.sv   real-number model of the 1.5-bit MDAC stage
//------------------------------------------------------------------------------
// The defaults are the design targets. Sign-off runs take every parameter
// from the block benches of the corner (python3 -m inicasc.model).
`timescale 1ns/1ps

module stage #(
    parameter real    VREF_V            = 1.0,     // refp - refn
    parameter real    THRESHOLD_HIGH_V  = 0.25,    // sub-ADC decision levels
    parameter real    THRESHOLD_LOW_V   = -0.25,
    parameter real    OPEN_LOOP_GAIN_DB = 80.0,    // OTA as loaded in the amplify loop
    parameter real    FEEDBACK_FACTOR   = 0.45,    // amplify-phase beta
    parameter real    CAP_RATIO         = 1.0,     // Cs / Cf
    parameter real    LINEAR_TAU_NS     = 3.2,     // time constant of the linear settling
    parameter real    SLEW_V_PER_NS     = 0.2,     // differential output
    parameter real    DELAY_NS          = 1.0,     // phi2 to the start of slewing
    parameter real    AMPLIFY_NS        = 47.0,    // phi2 to the residue read
    parameter real    OFFSET_MV         = 0.0,     // residue offset
    parameter real    NOISE_UV          = 0.0,     // input-referred rms, estimate from .noise
    parameter integer SEED              = 1
) (
    input  logic clk,        // rising edge: input sampled, decided and amplified
    input  real  vin,        // differential input (V)
    output real  residue,    // differential residue as the next stage holds it (V)
    output logic dh,         // code pins: 11, 01, 00 for D = +1, 0, -1
    output logic dl
);

    //--------------------------------------------------------------------------
    // closed loop
    //--------------------------------------------------------------------------
    localparam real LOOP_GAIN   = 10.0 ** (OPEN_LOOP_GAIN_DB / 20.0) * FEEDBACK_FACTOR;
    localparam real CLOSED_LOOP = LOOP_GAIN / (1.0 + LOOP_GAIN);
    localparam real SIGNAL_GAIN = (1.0 + CAP_RATIO) * CLOSED_LOOP;
    localparam real DAC_GAIN    = CAP_RATIO * CLOSED_LOOP;

    //--------------------------------------------------------------------------
    // sub-ADC
    //--------------------------------------------------------------------------
    function automatic integer decision(input real level);
        if (level > THRESHOLD_HIGH_V)
            return 1;
        if (level < THRESHOLD_LOW_V)
            return -1;
        return 0;
    endfunction

    //--------------------------------------------------------------------------
    // settling
    //--------------------------------------------------------------------------
    // The outputs are shorted until phi2, so every step starts from zero.
    // The output slews while the linear response would ask for more than the
    // slew rate, then settles with the time constant measured on the
    // transistor step, which is longer than 1 / (2 pi UGF) of the loop.
    function automatic real settled(input real target, input real t_ns);
        real t, step, linear_limit, t_slew;

        t = t_ns - DELAY_NS;
        if (t <= 0.0)
            return 0.0;

        step = (target < 0.0) ? -target : target;
        linear_limit = SLEW_V_PER_NS * LINEAR_TAU_NS;
        if (step <= linear_limit)
            return target * (1.0 - $exp(-t / LINEAR_TAU_NS));

        t_slew = (step - linear_limit) / SLEW_V_PER_NS;
        if (t <= t_slew)
            return (target < 0.0) ? -SLEW_V_PER_NS * t : SLEW_V_PER_NS * t;
        return target - ((target < 0.0) ? -linear_limit : linear_limit)
                        * $exp(-(t - t_slew) / LINEAR_TAU_NS);
    endfunction

    // residue target of one sample, before settling
    function automatic real target(input real level, input integer code);
        return SIGNAL_GAIN * level - DAC_GAIN * code * VREF_V + OFFSET_MV * 1.0e-3;
    endfunction

    //--------------------------------------------------------------------------
    // noise
    //--------------------------------------------------------------------------
    // $dist_normal returns an integer, so it is drawn in nanovolts.
    integer noise_seed = SEED;

    function automatic real noise_sample();
        if (NOISE_UV <= 0.0)
            return 0.0;
        return $dist_normal(noise_seed, 0, $rtoi(NOISE_UV * 1.0e3)) * 1.0e-9;
    endfunction

    //--------------------------------------------------------------------------
    // one conversion a clock
    //--------------------------------------------------------------------------
    integer code;
    real    sampled;

    initial residue = 0.0;

    always @(posedge clk) begin
        code    = decision(vin);
        sampled = vin + noise_sample();
        residue <= settled(target(sampled, code), AMPLIFY_NS);
        dh      <= (code == 1);
        dl      <= (code >= 0);
    end

endmodule
