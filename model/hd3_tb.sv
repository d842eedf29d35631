// Model HD3 record bench

`timescale 1ps/1fs

module hd3_tb;
  parameter real STEP = 0.5e-9;

  localparam real PI = 3.141592653589793;
  localparam real TONE = 1e6;
  localparam integer PERIODS = 4;
  localparam real SETTLE = 2e-6;

  real inp, inn, vcm = 0.7, vdd = 1.2, vss = 0.0;
  real outp, outn, out_diff, out_cm;
  logic [4:0] code = 5'd12;
  real amplitude = 0.0, phase = 0.0, omega = 2.0 * PI * TONE;
  real levels [0:7] = '{50.0, 100.0, 150.0, 200.0, 250.0, 300.0, 350.0, 400.0};

  biquad #(.STEP(STEP)) dut(.inp, .inn, .vcm, .vdd, .vss,
    .t0(code[0]), .t1(code[1]), .t2(code[2]), .t3(code[3]), .t4(code[4]), .pd(1'b0),
    .outp, .outn, .out_diff, .out_cm);

  `include "tones.svh"

  // Fundamental and third harmonic by Hann-weighted demodulation over whole periods
  task automatic measure(output real first, output real third);
    real value, reference, span, weight, total;
    real first_real, first_imaginary, third_real, third_imaginary;
    integer count;
    repeat ($rtoi(SETTLE / STEP)) tick(value, reference);

    span = PERIODS / TONE;
    count = $rtoi(span / STEP);
    total = 0.0;
    first_real = 0.0;
    first_imaginary = 0.0;
    third_real = 0.0;
    third_imaginary = 0.0;
    for (int j = 0; j <= count; j++) begin
      tick(value, reference);
      weight = $sin(PI * j * STEP / span) ** 2;
      total += weight;
      first_real += weight * value * $cos(reference);
      first_imaginary += weight * value * $sin(reference);
      third_real += weight * value * $cos(3.0 * reference);
      third_imaginary += weight * value * $sin(3.0 * reference);
    end
    first = 2.0 * $sqrt(first_real ** 2 + first_imaginary ** 2) / total;
    third = 2.0 * $sqrt(third_real ** 2 + third_imaginary ** 2) / total;
  endtask

  initial begin
    string path, csv;
    integer number, channel;
    real first, third, hd3;

    // Read the plusargs and open the table
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
    if (!$value$plusargs("code=%d", number)) $fatal(1, "no +code=N given");
    if (!$value$plusargs("out=%s", csv)) $fatal(1, "no +out=CSV given");
    if (number < 0 || number > 31) $fatal(1, "code %0d lies outside 0 to 31", number);
    code = number;
    channel = $fopen(csv, "w");
    if (channel == 0) $fatal(1, "cannot write %s", csv);
    $fdisplay(channel, "level_mvpp,hd3_dbc");
    $display("HD3 of %s at code %0d, 1 MHz, step %g s", path, number, STEP);

    // Start the tone between grid points
    #(0.5 * STEP * 1s);
    drive();

    // Step through the input levels
    foreach (levels[k]) begin
      amplitude = 0.5e-3 * levels[k];
      measure(first, third);
      hd3 = 20.0 * $log10(third / first);
      if (!(first > 0.0) || (hd3 - hd3) != 0.0)
        $fatal(1, "level %g mVpp gave fundamental %g V and third harmonic %g V", levels[k], first, third);
      $display("level %g mVpp: fundamental %.6g V, HD3 %.3f dBc", levels[k], first, hd3);
      $fdisplay(channel, "%.0f,%.4f", levels[k], hd3);
    end

    $fclose(channel);
    $display("wrote %s", csv);
    $finish;
  end

endmodule
