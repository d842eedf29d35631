// Model corner bench

`timescale 1ps/1fs

module corner_tb;
  parameter real STEP = 0.5e-9;

  localparam real PI = 3.141592653589793;
  localparam real LOW_TONE = 100e3;
  localparam real SETTLE = 1e-6;
  localparam real TOLERANCE = 1e-4;

  real inp, inn, vcm = 0.7, vdd = 1.2, vss = 0.0;
  real outp, outn, out_diff, out_cm;
  logic [4:0] code = 5'd12;
  real amplitude = 10e-3, phase = 0.0, omega = 0.0;

  biquad #(.STEP(STEP)) dut(.inp, .inn, .vcm, .vdd, .vss,
    .t0(code[0]), .t1(code[1]), .t2(code[2]), .t3(code[3]), .t4(code[4]), .pd(1'b0),
    .outp, .outn, .out_diff, .out_cm);

  `include "tones.svh"
  `include "corner_search.svh"

  // Measure one tone over four periods after the response has settled
  task automatic gain_at(input real hz, output real gain);
    tone_gain(hz, 4, SETTLE, 0.0, gain);
    $display("tone %.6e Hz gain %.6f", hz, gain);
  endtask

  initial begin
    string path;
    integer number;
    real dc_gain, level, low, low_gain, high, high_gain, corner;

    // Read the plusargs
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
    if (!$value$plusargs("code=%d", number)) $fatal(1, "no +code=N given");
    if (number < 0 || number > 31) $fatal(1, "code %0d lies outside 0 to 31", number);
    code = number;
    $display("corner of %s at code %0d, step %g s", path, number, STEP);

    // Start the tone between grid points
    #(0.5 * STEP * 1s);
    drive();

    // Measure the low tone
    tone_gain(LOW_TONE, 2, SETTLE, 0.0, dc_gain);
    $display("tone %.6e Hz gain %.6f", LOW_TONE, dc_gain);
    level = dc_gain / $sqrt(2.0);

    // Bracket the corner by octaves from 1 MHz
    low = LOW_TONE;
    low_gain = dc_gain;
    high = 1e6;
    forever begin
      gain_at(high, high_gain);
      if (high_gain < level) break;
      low = high;
      low_gain = high_gain;
      high = 2.0 * high;
      if (high > 200e6) $fatal(1, "the gain stays above its -3 dB level up to 200 MHz");
    end
    refine_corner(low, low_gain, high, high_gain, level, TOLERANCE, corner);

    $display("step_s = %.6e", STEP);
    $display("dc_gain_db = %.6f", 20.0 * $log10(dc_gain));
    $display("f3db_hz = %.6e", corner);
    $finish;
  end

endmodule
