// Model response record bench

`timescale 1ps/1fs

module response_tb;
  parameter real STEP = 0.5e-9;

  localparam real PI = 3.141592653589793;
  localparam real START = 100e3;
  localparam integer POINTS = 61;
  localparam integer PER_DECADE = 20;
  localparam real SWEEP_SETTLE = 0.4e-6;
  localparam real SHORTEST = 50e-9;
  localparam real CORNER_SETTLE = 1e-6;
  localparam real TOLERANCE = 1e-4;

  real inp, inn, vcm = 0.7, vdd = 1.2, vss = 0.0;
  real outp, outn, out_diff, out_cm;
  logic [4:0] code = 5'd0;
  real amplitude = 10e-3, phase = 0.0, omega = 0.0;

  biquad #(.STEP(STEP)) dut(.inp, .inn, .vcm, .vdd, .vss,
    .t0(code[0]), .t1(code[1]), .t2(code[2]), .t3(code[3]), .t4(code[4]), .pd(1'b0),
    .outp, .outn, .out_diff, .out_cm);

  `include "tones.svh"
  `include "corner_search.svh"

  // Measure one tone over four periods after the response has settled
  task automatic gain_at(input real hz, output real gain);
    tone_gain(hz, 4, CORNER_SETTLE, SHORTEST, gain);
  endtask

  initial begin
    string path, sweep_csv, corner_csv;
    integer sweep_channel, corner_channel, below;
    real frequencies [0:POINTS-1];
    real gains [0:POINTS-1];
    real level, corner;

    // Read the plusargs and open both tables
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
    if (!$value$plusargs("out=%s", sweep_csv)) $fatal(1, "no +out=CSV given");
    if (!$value$plusargs("corners=%s", corner_csv)) $fatal(1, "no +corners=CSV given");
    sweep_channel = $fopen(sweep_csv, "w");
    if (sweep_channel == 0) $fatal(1, "cannot write %s", sweep_csv);
    corner_channel = $fopen(corner_csv, "w");
    if (corner_channel == 0) $fatal(1, "cannot write %s", corner_csv);
    $fdisplay(sweep_channel, "code,frequency_hz,gain_db");
    $fdisplay(corner_channel, "code,f3db_hz");
    $display("response of %s at every code, step %g s", path, STEP);

    foreach (frequencies[i]) frequencies[i] = START * 10.0 ** (real'(i) / PER_DECADE);

    // Start the tone between grid points
    #(0.5 * STEP * 1s);
    drive();

    for (int n = 0; n < 32; n++) begin
      code = n;

      // Sweep the tones upwards
      foreach (frequencies[i]) begin
        tone_gain(frequencies[i], 1, SWEEP_SETTLE, SHORTEST, gains[i]);
        $fdisplay(sweep_channel, "%0d,%.6e,%.6f", n, frequencies[i], 20.0 * $log10(gains[i]));
      end

      // Refine the corner from the first tone below the -3 dB level
      level = gains[0] / $sqrt(2.0);
      below = -1;
      foreach (gains[i]) if (below < 0 && gains[i] < level) below = i;
      if (below < 1) $fatal(1, "code %0d has no -3 dB point inside the sweep", n);
      refine_corner(frequencies[below - 1], gains[below - 1], frequencies[below], gains[below], level, TOLERANCE,
                    corner);
      $fdisplay(corner_channel, "%0d,%.6e", n, corner);
      $display("code %0d: gain at 100 kHz %.4f dB, corner %.6e Hz", n, 20.0 * $log10(gains[0]), corner);
    end

    $fclose(sweep_channel);
    $fclose(corner_channel);
    $display("wrote %s and %s", sweep_csv, corner_csv);
    $finish;
  end

endmodule
