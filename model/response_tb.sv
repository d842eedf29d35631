// Model response record bench

`timescale 1ps/1fs

module response_tb;
  parameter real STEP = 0.5e-9;

  localparam real PI = 3.141592653589793;
  localparam real AMPLITUDE = 10e-3;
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

  // Gain of one tone from a Hann-weighted fit over whole periods
  // The fit carries a DC term beside the cosine and sine, so that a window
  // as short as one period still rejects any offset of the output.
  task automatic measure(input real hz, input integer periods, input real settle, output real gain);
    real value, reference, span, weight, c, s;
    real sw, sc, ss, scc, scs, sss, sy, syc, sys;
    real m11, m12, m13, m22, m23, m33, determinant, a, b;
    integer count, whole;
    omega = 2.0 * PI * hz;
    repeat ($rtoi(settle / STEP)) tick(value, reference);

    // Stretch the window to whole periods of at least the shortest span
    whole = periods;
    while (whole / hz < SHORTEST) whole++;
    span = whole / hz;
    count = $rtoi(span / STEP);
    sw = 0.0;
    sc = 0.0;
    ss = 0.0;
    scc = 0.0;
    scs = 0.0;
    sss = 0.0;
    sy = 0.0;
    syc = 0.0;
    sys = 0.0;
    for (int j = 0; j <= count; j++) begin
      tick(value, reference);
      weight = $sin(PI * j * STEP / span) ** 2;
      c = $cos(reference);
      s = $sin(reference);
      sw += weight;
      sc += weight * c;
      ss += weight * s;
      scc += weight * c * c;
      scs += weight * c * s;
      sss += weight * s * s;
      sy += weight * value;
      syc += weight * value * c;
      sys += weight * value * s;
    end

    // Solve the normal equations for the cosine and sine terms
    m11 = scc * sss - scs * scs;
    m12 = ss * scs - sc * sss;
    m13 = sc * scs - ss * scc;
    m22 = sw * sss - ss * ss;
    m23 = sc * ss - sw * scs;
    m33 = sw * scc - sc * sc;
    determinant = sw * m11 + sc * m12 + ss * m13;
    a = (m12 * sy + m22 * syc + m23 * sys) / determinant;
    b = (m13 * sy + m23 * syc + m33 * sys) / determinant;
    gain = $sqrt(a * a + b * b) / AMPLITUDE;
    if (!(gain > 0.0) || (gain - gain) != 0.0) $fatal(1, "tone %g Hz at code %0d gave gain %g", hz, code, gain);
  endtask

  // Find where the gain falls to level between two swept tones
  task automatic find_corner(input real low, low_gain, high, high_gain, level, output real corner);
    real low_error, high_error, middle, middle_error, gain;
    integer side;
    low_error = $ln(low_gain / level);
    high_error = $ln(high_gain / level);
    side = 0;
    for (int i = 0; i <= 40; i++) begin
      if (i == 40) $fatal(1, "the corner search at code %0d did not converge", code);
      middle = $exp(($ln(low) * high_error - $ln(high) * low_error) / (high_error - low_error));
      measure(middle, 4, CORNER_SETTLE, gain);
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
    corner = middle;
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
        measure(frequencies[i], 1, SWEEP_SETTLE, gains[i]);
        $fdisplay(sweep_channel, "%0d,%.6e,%.6f", n, frequencies[i], 20.0 * $log10(gains[i]));
      end

      // Refine the corner from the first tone below the -3 dB level
      level = gains[0] / $sqrt(2.0);
      below = -1;
      foreach (gains[i]) if (below < 0 && gains[i] < level) below = i;
      if (below < 1) $fatal(1, "code %0d has no -3 dB point inside the sweep", n);
      find_corner(frequencies[below - 1], gains[below - 1], frequencies[below], gains[below], level, corner);
      $fdisplay(corner_channel, "%0d,%.6e", n, corner);
      $display("code %0d: gain at 100 kHz %.4f dB, corner %.6e Hz", n, 20.0 * $log10(gains[0]), corner);
    end

    $fclose(sweep_channel);
    $fclose(corner_channel);
    $display("wrote %s and %s", sweep_csv, corner_csv);
    $finish;
  end

endmodule
