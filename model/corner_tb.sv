// Model corner bench

`timescale 1ps/1fs

module corner_tb;
  parameter real STEP = 0.5e-9;

  localparam real PI = 3.141592653589793;
  localparam real AMPLITUDE = 10e-3;
  localparam real LOW_TONE = 100e3;
  localparam real SETTLE = 1e-6;
  localparam real TOLERANCE = 1e-4;

  real inp, inn, vcm = 0.7, vdd = 1.2, vss = 0.0;
  real outp, outn, out_diff, out_cm;
  logic [4:0] code = 5'd12;
  real phase = 0.0, omega = 0.0;

  biquad #(.STEP(STEP)) dut(.inp, .inn, .vcm, .vdd, .vss,
    .t0(code[0]), .t1(code[1]), .t2(code[2]), .t3(code[3]), .t4(code[4]),
    .outp, .outn, .out_diff, .out_cm);

  // Set the differential tone around vcm
  task automatic drive;
    real level;
    level = AMPLITUDE * $sin(phase);
    inp = vcm + 0.5 * level;
    inn = vcm - 0.5 * level;
  endtask

  // Wait one step, read the output, then move the tone on
  task automatic tick(output real value, output real reference);
    #(STEP * 1s);
    value = out_diff;
    if ((value - value) != 0.0) $fatal(1, "out_diff is %g at %0t", value, $realtime);
    reference = phase;
    phase = phase + omega * STEP;
    if (phase > 2.0 * PI) phase = phase - 2.0 * PI;
    drive();
  endtask

  // Gain of one tone by Hann-weighted demodulation over whole periods
  task automatic measure(input real hz, input integer periods, output real gain);
    real value, reference, span, weight, total, real_part, imaginary_part;
    integer count;
    omega = 2.0 * PI * hz;

    // Let the response settle
    repeat ($rtoi(SETTLE / STEP)) tick(value, reference);

    // Demodulate the window, whose weight vanishes at both ends
    span = periods / hz;
    count = $rtoi(span / STEP);
    total = 0.0;
    real_part = 0.0;
    imaginary_part = 0.0;
    for (int j = 0; j <= count; j++) begin
      tick(value, reference);
      weight = $sin(PI * j * STEP / span) ** 2;
      total += weight;
      real_part += weight * value * $cos(reference);
      imaginary_part += weight * value * $sin(reference);
    end
    gain = 2.0 * $sqrt(real_part ** 2 + imaginary_part ** 2) / (total * AMPLITUDE);
    if (!(gain > 0.0) || (gain - gain) != 0.0) $fatal(1, "tone %g Hz gave gain %g", hz, gain);
    $display("tone %.6e Hz gain %.6f", hz, gain);
  endtask

  initial begin
    string path;
    integer number;
    real dc_gain, level, gain, low, high, low_error, high_error, middle, middle_error;
    integer side;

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
    measure(LOW_TONE, 2, dc_gain);
    level = dc_gain / $sqrt(2.0);

    // Bracket the corner by octaves from 1 MHz
    low = LOW_TONE;
    low_error = $ln(dc_gain / level);
    high = 1e6;
    forever begin
      measure(high, 4, gain);
      high_error = $ln(gain / level);
      if (gain < level) break;
      low = high;
      low_error = high_error;
      high = 2.0 * high;
      if (high > 200e6) $fatal(1, "the gain stays above its -3 dB level up to 200 MHz");
    end

    // Refine by regula falsi in log frequency, halving a stale end
    side = 0;
    for (int i = 0; i <= 40; i++) begin
      if (i == 40) $fatal(1, "the corner search did not converge");
      middle = $exp(($ln(low) * high_error - $ln(high) * low_error) / (high_error - low_error));
      measure(middle, 4, gain);
      middle_error = $ln(gain / level);
      if (middle_error > 0.0) begin
        low = middle;
        low_error = middle_error;
        if (side == 1) high_error = 0.5 * high_error;
        side = 1;
      end else begin
        high = middle;
        high_error = middle_error;
        if (side == -1) low_error = 0.5 * low_error;
        side = -1;
      end
      if ((high - low) / middle < TOLERANCE || middle_error * middle_error < 0.01 * TOLERANCE ** 2) break;
    end

    $display("step_s = %.6e", STEP);
    $display("dc_gain_db = %.6f", 20.0 * $log10(dc_gain));
    $display("f3db_hz = %.6e", middle);
    $finish;
  end

endmodule
