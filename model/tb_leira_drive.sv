// PRBS bench for the LEIRA-DRIVE model: the pins see a matched 50 ohm source, so the
// differential pin voltage is half the EMF, with linear edges. The model's parameters
// come from model_parameters.svh, which the model bench writes from its block runs.

`timescale 1fs / 1fs

module tb_leira_drive #(
    parameter integer ORDER = 7,
    parameter integer BITS = 190,
    parameter real BIT_FS = 40000.0,
    parameter real EDGE_FS = 20000.0,
    parameter real PIN_PEAK_V = 0.15,
    parameter real SAMPLE_FS = 500.0,
    parameter real STEP_FS = 250.0,
    parameter real VCC_V = 2.5,
    // rail of the output loads: VCC in the driver, VCCO in the high-swing variant
    parameter real VLOAD_V = 2.5,
    parameter real CONTROL_V = 0.0,
    parameter real ISWING_MA = 0.52,
    parameter real TEMP_C = 27.0
);

  real vcc, vload, inp, inn, xcp, xcn, iswing_ma, temp_c, outp, outn;

  // each line of the parameter file starts with a comma, so an empty file keeps the defaults
  leira_drive_model #(
      .STEP_FS(STEP_FS)
`include "model_parameters.svh"
  ) dut (
      .vcc(vcc), .vload(vload), .inp(inp), .inn(inn), .xcp(xcp), .xcn(xcn),
      .iswing_ma(iswing_ma), .temp_c(temp_c), .outp(outp), .outn(outn)
  );

  // pattern x^ORDER + x^(ORDER-1) + 1 from all ones, as the SPICE source
  integer state, next_bit, file;
  reg bit_value;
  real level_before, level_after, edge_start, fraction, pin_voltage;
  string path;

  function automatic integer shift(input integer value);
    integer fresh;
    fresh = ((value >> (ORDER - 1)) ^ (value >> (ORDER - 2))) & 1;
    shift = ((value << 1) | fresh) & ((1 << ORDER) - 1);
  endfunction

  initial begin
    if (!$value$plusargs("out=%s", path)) begin
      $display("tb_leira_drive: no +out=FILE given");
      $fatal(1);
    end
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("tb_leira_drive: cannot write %s", path);
      $fatal(1);
    end
    vcc = VCC_V;
    vload = VLOAD_V;
    xcp = 0.5 * CONTROL_V;
    xcn = -0.5 * CONTROL_V;
    iswing_ma = ISWING_MA;
    temp_c = TEMP_C;
    inp = 0.0;
    inn = 0.0;
    state = (1 << ORDER) - 1;
    next_bit = 0;
    level_before = 0.0;
    level_after = 0.0;
    edge_start = 0.0;
  end

  // stimulus half a step away from the model's updates
  initial begin
    #(0.5 * STEP_FS);
    forever begin
      while (next_bit * BIT_FS <= $realtime) begin
        state = shift(state);
        bit_value = state & 1;
        level_before = level_after;
        level_after = bit_value ? PIN_PEAK_V : -PIN_PEAK_V;
        edge_start = next_bit * BIT_FS;
        next_bit = next_bit + 1;
      end
      fraction = ($realtime - edge_start) / EDGE_FS;
      if (fraction > 1.0) fraction = 1.0;
      pin_voltage = level_before + (level_after - level_before) * fraction;
      inp = 0.5 * pin_voltage;
      inn = -0.5 * pin_voltage;
      #(STEP_FS);
    end
  end

  initial begin
    #(SAMPLE_FS);
    while ($realtime < BITS * BIT_FS) begin
      $fdisplay(file, "%.6e %.9e %.9e", $realtime * 1e-15, outp, outn);
      #(SAMPLE_FS);
    end
    $fclose(file);
    $finish;
  end

endmodule
