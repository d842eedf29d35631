// Model self-check bench

`timescale 1ps/1fs

module model_tb;
  parameter real STEP = 0.5e-9;

  localparam real PI = 3.141592653589793;
  localparam real HALF = 0.5 * STEP;
  localparam real AMPLITUDE = 10e-3;
  localparam real LOW_TONE = 100e3;
  localparam real SETTLE = 1e-6;
  localparam real TOLERANCE = 1e-4;
  localparam real MATCH = 0.005;
  localparam real STEP_MATCH = 0.001;
  localparam real LEVEL = 10e-3;

  real inp, inn, vcm = 0.7, vdd = 1.2, vss = 0.0;
  real coarse_p, coarse_n, coarse_diff, coarse_cm;
  real fine_p, fine_n, fine_diff, fine_cm;
  logic [4:0] code = 5'd12;
  logic pd = 1'b0;
  real phase = 0.0, omega = 0.0;
  bit watching = 1, searching_fine = 0;
  string failed = "";

  // Parameters of the closed form
  real gm1, gm2, gm3, gmq, gnode1, gnode2;
  real cfixed1, cunit1, cpar1, cfixed2, cunit2, cpar2;
  real wake_s = -1.0;

  // One model at STEP and one at STEP/2 on the same input
  biquad #(.STEP(STEP)) coarse(.inp, .inn, .vcm, .vdd, .vss,
    .t0(code[0]), .t1(code[1]), .t2(code[2]), .t3(code[3]), .t4(code[4]), .pd,
    .outp(coarse_p), .outn(coarse_n), .out_diff(coarse_diff), .out_cm(coarse_cm));
  biquad #(.STEP(HALF)) fine(.inp, .inn, .vcm, .vdd, .vss,
    .t0(code[0]), .t1(code[1]), .t2(code[2]), .t3(code[3]), .t4(code[4]), .pd,
    .outp(fine_p), .outn(fine_n), .out_diff(fine_diff), .out_cm(fine_cm));

  function automatic bit finite(input real x);
    return (x - x) == 0.0;
  endfunction

  function automatic real percent(input real measured, expected);
    return 100.0 * (measured / expected - 1.0);
  endfunction

  // Print the verdict and stop with a non-zero exit
  task automatic fail(input string reason);
    if (failed != "") reason = {failed, " off its limit, then ", reason};
    $display("MODEL TB FAIL: %s", reason);
    $fatal(1, "model bench failed");
  endtask

  // Keep the name of a failed check
  task automatic record(input string label);
    if (failed == "") failed = label;
    else failed = {failed, ", ", label};
  endtask

  // Watch every output at every update of either model
  initial begin
    check_outputs();
    #(0.5 * HALF * 1s);
    forever begin
      if (watching) check_outputs();
      #(HALF * 1s);
    end
  end

  task automatic check_outputs;
    real values [0:7];
    string labels [0:7] = '{"coarse outp", "coarse outn", "coarse out_diff", "coarse out_cm",
                            "fine outp", "fine outn", "fine out_diff", "fine out_cm"};
    values = '{coarse_p, coarse_n, coarse_diff, coarse_cm, fine_p, fine_n, fine_diff, fine_cm};
    foreach (values[k])
      if (!finite(values[k])) fail($sformatf("%s is %g at %0t", labels[k], values[k], $realtime));
  endtask

  // Read the closed form's parameters
  task automatic read_parameters(input string path);
    string line, name;
    integer channel, count;
    real value;
    channel = $fopen(path, "r");
    if (channel == 0) fail($sformatf("cannot open %s", path));
    while ($fgets(line, channel)) begin
      name = "";
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2 || name[0] == "#") continue;
      if (name == "gm1") gm1 = value;
      else if (name == "gm2") gm2 = value;
      else if (name == "gm3") gm3 = value;
      else if (name == "gmq") gmq = value;
      else if (name == "gnode1") gnode1 = value;
      else if (name == "gnode2") gnode2 = value;
      else if (name == "cfixed1") cfixed1 = value;
      else if (name == "cunit1") cunit1 = value;
      else if (name == "cpar1") cpar1 = value;
      else if (name == "cfixed2") cfixed2 = value;
      else if (name == "cunit2") cunit2 = value;
      else if (name == "cpar2") cpar2 = value;
      else if (name == "wake_s") wake_s = value;
    end
    $fclose(channel);
  endtask

  // Coefficients of C1 C2 s^2 + (C1 (GQ + g2) + C2 g1) s + G2 G3 + g1 (GQ + g2)
  task automatic closed_form(input integer n, output real dc_gain, corner, quality);
    real c1, c2, a, b, c, middle, square;
    c1 = cfixed1 + n * cunit1 + cpar1;
    c2 = cfixed2 + n * cunit2 + cpar2;
    a = c1 * c2;
    b = c1 * (gmq + gnode2) + c2 * gnode1;
    c = gm2 * gm3 + gnode1 * (gmq + gnode2);
    dc_gain = gm1 * gm3 / c;
    quality = $sqrt(a * c) / b;

    // Solve |den(j w)|^2 = 2 c^2 for w^2
    middle = b * b - 2.0 * a * c;
    square = (-middle + $sqrt(middle * middle + 4.0 * a * a * c * c)) / (2.0 * a * a);
    corner = $sqrt(square) / (2.0 * PI);
  endtask

  // Set the differential tone around vcm
  task automatic drive;
    real level;
    level = AMPLITUDE * $sin(phase);
    inp = vcm + 0.5 * level;
    inn = vcm - 0.5 * level;
  endtask

  // Run half steps of the tone without measuring
  task automatic advance(input real span);
    repeat ($rtoi(span / HALF)) begin
      #(HALF * 1s);
      phase = phase + omega * HALF;
      if (phase > 2.0 * PI) phase = phase - 2.0 * PI;
      drive();
    end
  endtask

  // Gains of both models by Hann-weighted demodulation over whole periods
  // The coarse model is read only on the half step after its own update,
  // so that its held value is not counted twice.
  task automatic measure(input real hz, input integer periods, output real coarse_gain, fine_gain);
    real span, weight, coarse_total, fine_total;
    real coarse_real, coarse_imaginary, fine_real, fine_imaginary;
    integer count;
    omega = 2.0 * PI * hz;
    advance(SETTLE);

    span = periods / hz;
    count = $rtoi(span / HALF);
    coarse_total = 0.0;
    fine_total = 0.0;
    coarse_real = 0.0;
    coarse_imaginary = 0.0;
    fine_real = 0.0;
    fine_imaginary = 0.0;
    for (int j = 0; j <= count; j++) begin
      #(HALF * 1s);
      weight = $sin(PI * j * HALF / span) ** 2;
      fine_total += weight;
      fine_real += weight * fine_diff * $cos(phase);
      fine_imaginary += weight * fine_diff * $sin(phase);
      if ($rtoi($realtime / (HALF * 1s)) % 2 == 0) begin
        coarse_total += weight;
        coarse_real += weight * coarse_diff * $cos(phase);
        coarse_imaginary += weight * coarse_diff * $sin(phase);
      end
      phase = phase + omega * HALF;
      if (phase > 2.0 * PI) phase = phase - 2.0 * PI;
      drive();
    end
    coarse_gain = 2.0 * $sqrt(coarse_real ** 2 + coarse_imaginary ** 2) / (coarse_total * AMPLITUDE);
    fine_gain = 2.0 * $sqrt(fine_real ** 2 + fine_imaginary ** 2) / (fine_total * AMPLITUDE);
    if (!(coarse_gain > 0.0 && fine_gain > 0.0 && finite(coarse_gain) && finite(fine_gain)))
      fail($sformatf("tone %g Hz gave gains %g and %g", hz, coarse_gain, fine_gain));
  endtask

  // Gain of one model at one tone
  task automatic gain_of(input bit use_fine, input real hz, input integer periods, output real gain);
    real coarse_gain, fine_gain;
    measure(hz, periods, coarse_gain, fine_gain);
    gain = use_fine ? fine_gain : coarse_gain;
    if (use_fine) $display("tone %.6e Hz gain %.6f on the fine model", hz, gain);
    else $display("tone %.6e Hz gain %.6f on the coarse model", hz, gain);
  endtask

  `include "corner_search.svh"

  // Measure one tone on the model that the corner search is reading
  task automatic gain_at(input real hz, output real gain);
    gain_of(searching_fine, hz, 4, gain);
  endtask

  // Find where one model's gain falls to level, widening the guess until it brackets
  task automatic find_corner(input bit use_fine, input real guess, input real level, output real corner);
    real low, high, low_gain, high_gain;
    searching_fine = use_fine;
    low = 0.97 * guess;
    high = 1.03 * guess;
    gain_of(use_fine, low, 4, low_gain);
    while (low_gain <= level) begin
      low = 0.5 * low;
      if (low < LOW_TONE) fail("the gain is below its -3 dB level near 100 kHz");
      gain_of(use_fine, low, 4, low_gain);
    end
    gain_of(use_fine, high, 4, high_gain);
    while (high_gain >= level) begin
      high = 2.0 * high;
      if (high > 200e6) fail("the gain stays above its -3 dB level up to 200 MHz");
      gain_of(use_fine, high, 4, high_gain);
    end
    refine_corner(low, low_gain, high, high_gain, level, TOLERANCE, corner);
  endtask

  // Compare one figure with its closed form and keep the verdict
  task automatic compare(input string label, reference, input real measured, expected, limit);
    real error;
    error = percent(measured, expected);
    $display("check %s: %.6g against %s %.6g, error %.4f %%, limit %.2f %%: %s",
             label, measured, reference, expected, error, 100.0 * limit,
             error * error < 1e4 * limit * limit ? "pass" : "FAIL");
    if (!(error * error < 1e4 * limit * limit)) record(label);
  endtask

  // Drive a trim bit to x and z and expect NaN outputs
  task automatic check_unknown_bit;
    real values [0:7];
    logic states [0:1] = '{1'bx, 1'bz};
    advance(100e-9);
    foreach (states[s]) begin
      watching = 0;
      code[2] = states[s];
      advance(4.0 * STEP);
      values = '{coarse_p, coarse_n, coarse_diff, coarse_cm, fine_p, fine_n, fine_diff, fine_cm};
      foreach (values[k])
        if (values[k] == values[k]) fail($sformatf("output %0d is %g with trim bit t2 at %b", k, values[k], states[s]));
      $display("check trim bit t2 at %b: every output is NaN: pass", states[s]);
    end
    code[2] = 1'b1;
    advance(STEP);
    watching = 1;
    advance(100e-9);
    $display("check trim bit t2 back at 1: outputs finite again: pass");
  endtask

  // Expect every output of both models at vss, as pd holds them
  task automatic expect_held(input string when);
    real values [0:7];
    real expected [0:7];
    values = '{coarse_p, coarse_n, coarse_diff, coarse_cm, fine_p, fine_n, fine_diff, fine_cm};
    expected = '{vss, vss, 0.0, vss, vss, vss, 0.0, vss};
    foreach (values[k])
      if (values[k] != expected[k]) fail($sformatf("output %0d is %g %s, not held at %g", k, values[k], when, expected[k]));
  endtask

  // Expect every output of both models at NaN
  task automatic expect_unknown(input string when);
    real values [0:7];
    values = '{coarse_p, coarse_n, coarse_diff, coarse_cm, fine_p, fine_n, fine_diff, fine_cm};
    foreach (values[k])
      if (values[k] == values[k]) fail($sformatf("output %0d is %g %s, not NaN", k, values[k], when));
  endtask

  // Hold a differential DC level at the input
  task automatic hold_input;
    inp = vcm + 0.5 * LEVEL;
    inn = vcm - 0.5 * LEVEL;
  endtask

  // Wait a span in half steps, keeping between the grid points
  task automatic wait_span(input real span);
    repeat ($rtoi(span / HALF)) #(HALF * 1s);
  endtask

  // Drive pd and look at the outputs a quarter of a half step later, before either model's next step
  task automatic set_pd(input logic level);
    pd = level;
    #(0.25 * HALF * 1s);
  endtask

  // Note when one model's outputs leave vss, which they may do only to run
  task automatic watch_release(input string which, input real p, n, diff, cm, since, input string from,
                               inout real hold, inout real start);
    if (hold >= 0.0) return;
    if (cm == vcm) begin
      hold = since;
      start = diff;
    end else if (!(p == vss && n == vss && diff == 0.0 && cm == vss))
      fail($sformatf("%s outputs %g %g %g %g at %g s after pd fell from %s, neither held nor running",
                     which, p, n, diff, cm, since, from));
  endtask

  // End the run with the verdict of every check so far
  task automatic finish_bench;
    if (failed != "") begin
      $display("MODEL TB FAIL: %s off its limit", failed);
      $fatal(1, "model bench failed");
    end
    $display("MODEL TB PASS");
    $finish;
  endtask

  // Time from a fall of pd until each model's outputs leave vss, against wake_s
  // Each model leaves vss at its first grid point after the hold, which the
  // half-step reads see at most a step and a quarter late, inside the limit of
  // two steps. The first output read after the hold must start from zero.
  task automatic measure_hold(input string from);
    real fall, now, coarse_hold, fine_hold, coarse_start, fine_start;
    fall = $realtime / 1s - 0.25 * HALF;
    #(0.75 * HALF * 1s);
    coarse_hold = -1.0;
    fine_hold = -1.0;
    while (coarse_hold < 0.0 || fine_hold < 0.0) begin
      now = $realtime / 1s;
      if (now - fall > 3.0 * wake_s)
        fail($sformatf("outputs still held %g s after pd fell from %s", now - fall, from));
      watch_release("coarse", coarse_p, coarse_n, coarse_diff, coarse_cm, now - fall, from, coarse_hold, coarse_start);
      watch_release("fine", fine_p, fine_n, fine_diff, fine_cm, now - fall, from, fine_hold, fine_start);
      #(HALF * 1s);
    end
    $display("check hold after pd falls from %s: %.4g s coarse and %.4g s fine against wake_s %.4g s, limit %g s: %s",
             from, coarse_hold, fine_hold, wake_s, 2.0 * STEP,
             $abs(coarse_hold - wake_s) <= 2.0 * STEP && $abs(fine_hold - wake_s) <= 2.0 * STEP ? "pass" : "FAIL");
    if (!($abs(coarse_hold - wake_s) <= 2.0 * STEP && $abs(fine_hold - wake_s) <= 2.0 * STEP))
      fail($sformatf("the hold after pd fell from %s is off wake_s", from));
    $display("check start after pd falls from %s: out_diff %.3g V coarse and %.3g V fine, limit %g V: %s",
             from, coarse_start, fine_start, 0.1 * LEVEL,
             $abs(coarse_start) < 0.1 * LEVEL && $abs(fine_start) < 0.1 * LEVEL ? "pass" : "FAIL");
    if (!($abs(coarse_start) < 0.1 * LEVEL && $abs(fine_start) < 0.1 * LEVEL))
      fail($sformatf("the models did not start from zero after pd fell from %s", from));
  endtask

  // Power-down, a code change during it, the wake hold and an unknown pd
  task automatic check_power;
    real corner, expected_gain, expected_corner, unused;
    if (!(wake_s > 0.0)) fail("the parameter file gives no positive wake_s for the power-down checks");

    // Settle at code 12 on a DC input
    hold_input();
    wait_span(2e-6);
    if (!(coarse_cm == vcm && fine_cm == vcm && coarse_diff > 0.5 * LEVEL && fine_diff > 0.5 * LEVEL))
      fail($sformatf("outputs at %g and %g V differential before pd, not running", coarse_diff, fine_diff));
    $display("check running at code 12 before pd: out_diff %.6g V: pass", fine_diff);

    // Hold the outputs while pd is high, through a code change
    set_pd(1'b1);
    expect_held("just after pd rises");
    wait_span(1e-6);
    expect_held("1 us into pd");
    code = 5'd31;
    #(0.25 * HALF * 1s);
    expect_held("just after the code changes during pd");
    #(0.75 * HALF * 1s);
    wait_span(1e-6);
    expect_held("1 us after the code changed during pd");
    $display("check outputs at vss through pd and a code change from 12 to 31: pass");

    // Release and time the hold
    set_pd(1'b0);
    measure_hold("1");

    // Make every output NaN while pd is x or z
    wait_span(1e-6);
    watching = 0;
    set_pd(1'bx);
    expect_unknown("just after pd goes to x");
    #(0.75 * HALF * 1s);
    wait_span(4.0 * STEP);
    expect_unknown("four steps after pd went to x");
    $display("check pd at x: every output is NaN: pass");
    set_pd(1'bz);
    expect_unknown("just after pd goes to z");
    #(0.75 * HALF * 1s);
    wait_span(4.0 * STEP);
    expect_unknown("four steps after pd went to z");
    $display("check pd at z: every output is NaN: pass");

    // Time the hold after pd falls from z and from x
    set_pd(1'b0);
    watching = 1;
    measure_hold("z");
    wait_span(1e-6);
    watching = 0;
    set_pd(1'bx);
    expect_unknown("just after pd goes to x again");
    #(0.75 * HALF * 1s);
    wait_span(1e-6);
    set_pd(1'b0);
    watching = 1;
    measure_hold("x");

    // Read the corner of the code loaded during pd
    // The code moves only the capacitances, so the closed form's DC gain sets the -3 dB level.
    closed_form(31, expected_gain, expected_corner, unused);
    find_corner(0, expected_corner, expected_gain / $sqrt(2.0), corner);
    compare("-3 dB corner after pd at code 31", "closed form", corner, expected_corner, MATCH);
  endtask

  initial begin
    string path;
    real dc_gain, corner, quality, expected_gain, expected_corner, expected_quality;
    real peak_gain, fine_corner, low_corner, high_corner, unused;

    if (!$value$plusargs("params=%s", path)) fail("no +params=FILE given");
    read_parameters(path);
    $display("model bench on %s, step %g s and %g s", path, STEP, HALF);

    // Start the tone between the grid points of both models
    #(0.5 * HALF * 1s);
    drive();

    if ($test$plusargs("unknown")) begin
      check_unknown_bit();
      $display("MODEL TB PASS");
      $finish;
    end

    if ($test$plusargs("power")) begin
      check_power();
      finish_bench();
    end

    // Gain, corner and Q at the nominal code
    closed_form(12, expected_gain, expected_corner, expected_quality);
    gain_of(0, LOW_TONE, 2, dc_gain);
    compare("DC gain at code 12 (100 kHz tone)", "closed form", dc_gain, expected_gain, MATCH);
    find_corner(0, expected_corner, dc_gain / $sqrt(2.0), corner);
    compare("-3 dB corner at code 12", "closed form", corner, expected_corner, MATCH);

    // Take Q as the gain at the closed-form w0 over the low-tone gain
    gain_of(0, $sqrt((gm2 * gm3 + gnode1 * (gmq + gnode2))
                     / ((cfixed1 + 12 * cunit1 + cpar1) * (cfixed2 + 12 * cunit2 + cpar2))) / (2.0 * PI),
            4, peak_gain);
    compare("Q at code 12 (gain at w0 over gain at 100 kHz)", "closed form", peak_gain / dc_gain, expected_quality, MATCH);

    // Halve the step
    find_corner(1, corner, dc_gain / $sqrt(2.0), fine_corner);
    compare("-3 dB corner at code 12 with STEP/2", "STEP", fine_corner, corner, STEP_MATCH);

    // Compare the ends of the trim range
    code = 5'd0;
    closed_form(0, expected_gain, expected_corner, unused);
    find_corner(0, expected_corner, dc_gain / $sqrt(2.0), low_corner);
    code = 5'd31;
    closed_form(31, expected_gain, expected_corner, unused);
    find_corner(0, expected_corner, dc_gain / $sqrt(2.0), high_corner);
    $display("check code 31 corner %.6e Hz below code 0 corner %.6e Hz: %s",
             high_corner, low_corner, high_corner < low_corner ? "pass" : "FAIL");
    if (!(high_corner < low_corner)) record("code direction");
    finish_bench();
  end

endmodule
