// LEIRA-DRIVE real-number model. Three limiting stages, each a tanh limiter followed by
// two real poles, carry the differential signal from the pins to the outputs. The
// crossing-shift pair adds its offset at the middle limiter's loads, after the middle
// pair has limited, and the output stage limits to the swing that ISWING and the
// temperature set, up to the high-swing variant's cap. The outputs sit H_out below the
// rail that their loads return to when high: VCC in the driver, VCCO in the variant.

`timescale 1fs / 1fs

module leira_drive_model #(
    parameter real STEP_FS = 250.0,

    // input stage: pins to its collectors, pin network included
    parameter real INPUT_GAIN = 2.0,
    parameter real INPUT_LIMIT_V = 0.3,
    parameter real INPUT_POLE1_HZ = 40e9,
    parameter real INPUT_POLE2_HZ = 80e9,

    // middle limiter, with the crossing-shift pair on its loads
    parameter real MIDDLE_GAIN = 2.0,
    parameter real MIDDLE_LIMIT_V = 0.3,
    parameter real MIDDLE_POLE1_HZ = 40e9,
    parameter real MIDDLE_POLE2_HZ = 80e9,
    parameter real SHIFT_V_PER_V = 0.3,

    // output stage
    parameter real OUTPUT_GAIN = 3.0,
    parameter real OUTPUT_POLE1_HZ = 25e9,
    parameter real OUTPUT_POLE2_HZ = 80e9,

    // swing per side: linear in ISWING, linear in temperature about TEMP_REF_C
    parameter real SWING_V_PER_MA = 1.25,
    parameter real SWING_AT_ZERO_V = 0.05,
    parameter real SWING_TC_PER_K = 0.0,
    parameter real TEMP_REF_C = 27.0,
    // largest swing per side, 0 for none
    parameter real SWING_CAP_V = 0.0,

    // idle-high level below VCC, linear in ISWING about ISWING_REF_MA
    parameter real HIGH_DROP_V = 0.45,
    parameter real HIGH_DROP_V_PER_MA = 0.0,
    parameter real ISWING_REF_MA = 0.52
) (
    input  real vcc,
    input  real vload,
    input  real inp,
    input  real inn,
    input  real xcp,
    input  real xcn,
    input  real iswing_ma,
    input  real temp_c,
    output real outp,
    output real outn
);

  localparam real TWO_PI = 6.283185307179586;

  // one-pole step response factor at the fixed step; a pole at zero is left out
  function automatic real pole_factor(input real pole_hz);
    if (pole_hz <= 0.0) pole_factor = 1.0;
    else pole_factor = 1.0 - $exp(-TWO_PI * pole_hz * STEP_FS * 1e-15);
  endfunction

  function automatic real limiter(input real x, input real gain, input real limit);
    limiter = limit * $tanh(gain * x / limit);
  endfunction

  localparam real A1 = pole_factor(INPUT_POLE1_HZ);
  localparam real A2 = pole_factor(INPUT_POLE2_HZ);
  localparam real B1 = pole_factor(MIDDLE_POLE1_HZ);
  localparam real B2 = pole_factor(MIDDLE_POLE2_HZ);
  localparam real C1 = pole_factor(OUTPUT_POLE1_HZ);
  localparam real C2 = pole_factor(OUTPUT_POLE2_HZ);

  real input_pole, input_out;
  real middle_pole, middle_out;
  real output_pole, output_out;
  real swing, high_level;

  initial begin
    input_pole = 0.0;
    input_out = 0.0;
    middle_pole = 0.0;
    middle_out = 0.0;
    output_pole = 0.0;
    output_out = 0.0;
  end

  always #(STEP_FS) begin
    // swing and levels
    swing = (SWING_V_PER_MA * iswing_ma + SWING_AT_ZERO_V)
          * (1.0 + SWING_TC_PER_K * (temp_c - TEMP_REF_C));
    if (SWING_CAP_V > 0.0 && swing > SWING_CAP_V) swing = SWING_CAP_V;
    high_level = vload - HIGH_DROP_V - HIGH_DROP_V_PER_MA * (iswing_ma - ISWING_REF_MA);

    // input stage
    input_pole = input_pole + A1 * (limiter(inp - inn, INPUT_GAIN, INPUT_LIMIT_V) - input_pole);
    input_out = input_out + A2 * (input_pole - input_out);

    // middle limiter and crossing shift
    middle_pole = middle_pole + B1 * (limiter(input_out, MIDDLE_GAIN, MIDDLE_LIMIT_V)
                                      + SHIFT_V_PER_V * (xcp - xcn) - middle_pole);
    middle_out = middle_out + B2 * (middle_pole - middle_out);

    // output stage, differential peak equal to the swing per side
    output_pole = output_pole + C1 * (limiter(middle_out, OUTPUT_GAIN, swing) - output_pole);
    output_out = output_out + C2 * (output_pole - output_out);

    outp = high_level - 0.5 * swing + 0.5 * output_out;
    outn = high_level - 0.5 * swing - 0.5 * output_out;
  end

endmodule
