// Biquad lowpass real-number model

`timescale 1ps/1fs

module biquad #(parameter PARAMS = "build/model/params_tt.txt",
                parameter real STEP = 0.5e-9,
                parameter integer OFFSET_SEED = 0)
  (input real inp, inn, vcm, vdd, vss,
   input logic t0, t1, t2, t3, t4, pd,
   output real outp, outn, out_diff, out_cm);

  localparam integer COUNT = 28;
  localparam real SUPPLY_LOW = 1.08;
  localparam real SUPPLY_HIGH = 1.32;

  // Names the parameter file must hold
  string names [0:COUNT-1] = '{
    "gm1", "gm2", "gm3", "gmq",
    "imax1", "imax2", "imax3", "imaxq",
    "cubic1", "cubic2", "cubic3", "cubicq",
    "quintic1", "quintic2", "quintic3", "quinticq",
    "gnode1", "gnode2", "gcubic1", "gcubic2",
    "cfixed1", "cunit1", "cpar1", "cfixed2", "cunit2", "cpar2",
    "vos1_sigma", "wake_s"};

  real gm1, gm2, gm3, gmq;
  real imax1, imax2, imax3, imaxq;
  real cubic1, cubic2, cubic3, cubicq;
  real quintic1, quintic2, quintic3, quinticq;
  real gnode1, gnode2, gcubic1, gcubic2;
  real cfixed1, cunit1, cpar1, cfixed2, cunit2, cpar2;
  real vos1_sigma, vos1, wake_s;

  // Shape of each transconductor's curve
  real knee1, knee2, knee3, kneeq;
  real inner1, inner2, inner3, innerq;
  real fifth1, fifth2, fifth3, fifthq;
  real turn1, turn2, turn3, turnq;

  // Node state
  real v1, v2, c1, c2, held_input;
  logic [4:0] reported;
  bit code_unknown = 0;
  bit supply_warned = 0;
  string path;

  // Power-down state
  logic pd_seen = 1'b0;
  bit power_known = 0;
  real release_s = 0.0;

  // Test for a number that is neither infinite nor NaN
  function automatic bit finite(input real x);
    return (x - x) == 0.0;
  endfunction

  // Test for a decimal number with optional sign, fraction and exponent
  function automatic bit is_number(input string text);
    integer i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // Read every name once from the parameter file
  task automatic read_parameters(input string file);
    real values [0:COUNT-1];
    integer lines [0:COUNT-1];
    string line, name, text, extra;
    integer channel, number, fields, index;
    real value;

    foreach (lines[k]) lines[k] = 0;
    channel = $fopen(file, "r");
    if (channel == 0) $fatal(1, "%s: cannot open the model parameter file", file);
    number = 0;
    while ($fgets(line, channel)) begin
      number++;
      name = "";
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0 || name[0] == "#") continue;
      if (fields != 2) $fatal(1, "%s line %0d: expected a name and one value", file, number);
      index = -1;
      foreach (names[k]) if (names[k] == name) index = k;
      if (index < 0) $fatal(1, "%s line %0d: unknown name %s", file, number, name);
      if (lines[index] != 0)
        $fatal(1, "%s line %0d: %s repeated, first given on line %0d", file, number, name, lines[index]);
      if (!is_number(text) || $sscanf(text, "%f", value) != 1 || !finite(value))
        $fatal(1, "%s line %0d: %s has '%s', not a finite number", file, number, name, text);
      values[index] = value;
      lines[index] = number;
    end
    $fclose(channel);
    foreach (names[k])
      if (lines[k] == 0) $fatal(1, "%s: %s is missing", file, names[k]);

    gm1 = values[0];  gm2 = values[1];  gm3 = values[2];  gmq = values[3];
    imax1 = values[4];  imax2 = values[5];  imax3 = values[6];  imaxq = values[7];
    cubic1 = values[8];  cubic2 = values[9];  cubic3 = values[10];  cubicq = values[11];
    quintic1 = values[12];  quintic2 = values[13];  quintic3 = values[14];  quinticq = values[15];
    gnode1 = values[16];  gnode2 = values[17];  gcubic1 = values[18];  gcubic2 = values[19];
    cfixed1 = values[20];  cunit1 = values[21];  cpar1 = values[22];
    cfixed2 = values[23];  cunit2 = values[24];  cpar2 = values[25];
    vos1_sigma = values[26];
    wake_s = values[27];

    // Reject values that would divide by zero
    for (index = 0; index < 8; index++)
      if (values[index] <= 0.0)
        $fatal(1, "%s line %0d: %s must be positive", file, lines[index], names[index]);
    if (cfixed1 + cpar1 <= 0.0 || cfixed1 + 31 * cunit1 + cpar1 <= 0.0)
      $fatal(1, "%s line %0d: node 1 capacitance is not positive at every code", file, lines[20]);
    if (cfixed2 + cpar2 <= 0.0 || cfixed2 + 31 * cunit2 + cpar2 <= 0.0)
      $fatal(1, "%s line %0d: node 2 capacitance is not positive at every code", file, lines[23]);
    if (wake_s < 0.0)
      $fatal(1, "%s line %0d: wake_s must not be negative", file, lines[27]);
  endtask

  // Derive the knee, inner polynomial and turning point of one curve
  // The inner terms undo the tanh's own v^3 and v^5 terms, so that f has
  // exactly the fitted cubic and quintic near zero.
  task automatic shape(input real gm, imax, cubic, quintic, output real knee, inner, fifth, turn);
    real root, smallest, x;
    knee = imax / gm;
    inner = cubic + 1.0 / (3.0 * knee * knee);
    fifth = quintic + inner / (knee * knee) - 2.0 / (15.0 * knee ** 4);

    // Hold the inner polynomial at its first extremum, where 1 + 3 inner x + 5 fifth x^2 = 0 with x = v^2
    smallest = 0.0;
    if (fifth == 0.0) begin
      if (inner < 0.0) smallest = -1.0 / (3.0 * inner);
    end else if (9.0 * inner * inner - 20.0 * fifth >= 0.0) begin
      root = $sqrt(9.0 * inner * inner - 20.0 * fifth);
      x = (-3.0 * inner + root) / (10.0 * fifth);
      if (x > 0.0) smallest = x;
      x = (-3.0 * inner - root) / (10.0 * fifth);
      if (x > 0.0 && (smallest == 0.0 || x < smallest)) smallest = x;
    end
    turn = $sqrt(smallest);
  endtask

  // Normalised transconductor curve f(v), cubic and quintic terms exact, |G f| below imax
  function automatic real curve(input real v, knee, inner, fifth, turn);
    real held;
    held = v;
    if (turn > 0.0) begin
      if (held > turn) held = turn;
      if (held < -turn) held = -turn;
    end
    return knee * $tanh((held + inner * held ** 3 + fifth * held ** 5) / knee);
  endfunction

  // Sum the currents into node 1
  function automatic real rate1(input real x1, x2, vin);
    return (gm1 * curve(vin + vos1, knee1, inner1, fifth1, turn1) - gm2 * curve(x2, knee2, inner2, fifth2, turn2)
            - (gnode1 * x1 + gcubic1 * x1 * x1 * x1)) / c1;
  endfunction

  // Sum the currents into node 2
  function automatic real rate2(input real x1, x2);
    return (gm3 * curve(x1, knee3, inner3, fifth3, turn3) - gmq * curve(x2, kneeq, innerq, fifthq, turnq)
            - (gnode2 * x2 + gcubic2 * x2 * x2 * x2)) / c2;
  endfunction

  // Test whether pd holds the filter down or it is still waking
  function automatic bit held;
    return pd !== 1'b0 || $realtime / 1s < release_s;
  endfunction

  // Drive the ports from the state, at vss while held, or NaN while pd or the code is unknown
  // Apply pd here rather than only on the grid, because a code change drives
  // the outputs at once and would otherwise show the live state during pd.
  task automatic drive_outputs;
    real nan;
    nan = $bitstoreal(64'h7FF8_0000_0000_0000);
    if ($isunknown(pd) || (code_unknown && !held())) begin
      outp = nan;
      outn = nan;
      out_diff = nan;
      out_cm = nan;
    end else if (held()) begin
      outp = vss;
      outn = vss;
      out_diff = 0.0;
      out_cm = vss;
    end else begin
      outp = vcm + 0.5 * v2;
      outn = vcm - 0.5 * v2;
      out_diff = v2;
      out_cm = vcm;
    end
  endtask

  // Set the node capacitances from the code, or flag an unknown bit once per change
  task automatic read_code;
    logic [4:0] bits;
    bits = {t4, t3, t2, t1, t0};
    if ($isunknown(bits)) begin
      if (!code_unknown || bits !== reported)
        $error("trim code %b has an unknown bit, outputs are NaN while the filter runs", bits);
      code_unknown = 1;
      reported = bits;
    end else begin
      code_unknown = 0;
      c1 = cfixed1 + bits * cunit1 + cpar1;
      c2 = cfixed2 + bits * cunit2 + cpar2;
    end
  endtask

  // Start the wake hold on a fall of pd from 1, x or z, and hold both nodes at zero while held
  task automatic read_power;
    if (pd === 1'b0 && pd_seen !== 1'b0) release_s = $realtime / 1s + wake_s;
    if ($isunknown(pd) && pd !== pd_seen) $error("pd is %b, outputs are NaN", pd);
    pd_seen = pd;
    if (held()) begin
      v1 = 0.0;
      v2 = 0.0;
    end
  endtask

  // Advance both nodes over one step by classical Runge-Kutta
  task automatic advance(input real start, stop);
    real h, middle, k1a, k1b, k2a, k2b, k3a, k3b, k4a, k4b;
    h = STEP;
    middle = 0.5 * (start + stop);
    k1a = rate1(v1, v2, start);
    k1b = rate2(v1, v2);
    k2a = rate1(v1 + 0.5 * h * k1a, v2 + 0.5 * h * k1b, middle);
    k2b = rate2(v1 + 0.5 * h * k1a, v2 + 0.5 * h * k1b);
    k3a = rate1(v1 + 0.5 * h * k2a, v2 + 0.5 * h * k2b, middle);
    k3b = rate2(v1 + 0.5 * h * k2a, v2 + 0.5 * h * k2b);
    k4a = rate1(v1 + h * k3a, v2 + h * k3b, stop);
    k4b = rate2(v1 + h * k3a, v2 + h * k3b);
    v1 = v1 + h / 6.0 * (k1a + 2.0 * k2a + 2.0 * k3a + k4a);
    v2 = v2 + h / 6.0 * (k1b + 2.0 * k2b + 2.0 * k3b + k4b);
  endtask

  // Load the parameters and draw the offset at time zero
  // A +params=FILE plusarg overrides PARAMS, so that one compiled bench serves
  // every corner. It applies to every instance of the model in the run.
  initial begin
    integer seed;
    if (!$value$plusargs("params=%s", path)) path = PARAMS;
    read_parameters(path);
    shape(gm1, imax1, cubic1, quintic1, knee1, inner1, fifth1, turn1);
    shape(gm2, imax2, cubic2, quintic2, knee2, inner2, fifth2, turn2);
    shape(gm3, imax3, cubic3, quintic3, knee3, inner3, fifth3, turn3);
    shape(gmq, imaxq, cubicq, quinticq, kneeq, innerq, fifthq, turnq);
    vos1 = 0.0;
    if (OFFSET_SEED != 0) begin
      seed = OFFSET_SEED;
      vos1 = vos1_sigma * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    end
    v1 = 0.0;
    v2 = 0.0;
    c1 = cfixed1 + cpar1;
    c2 = cfixed2 + cpar2;
    held_input = inp - inn;
    drive_outputs();

    // Step by RK4, whose error falls as STEP^4 and leaves the corner far inside 0.1%
    // Drive inputs between grid points, not on them. The input is sampled on the
    // grid and taken as linear across each step, and a change at the same instant
    // races the sample.
    forever begin
      real sample;
      #(STEP * 1s);
      sample = inp - inn;
      read_code();
      read_power();
      if (!code_unknown && !held()) advance(held_input, sample);
      held_input = sample;
      if (!supply_warned && (vdd - vss < SUPPLY_LOW || vdd - vss > SUPPLY_HIGH)) begin
        $warning("supply %g V lies outside %g to %g V", vdd - vss, SUPPLY_LOW, SUPPLY_HIGH);
        supply_warned = 1;
      end
      drive_outputs();
    end
  end

  // Read pd once every assignment at time zero has settled
  // The model runs from time zero as before when pd starts low, so a fall at
  // time zero, such as a port leaving x, starts no hold.
  initial begin
    #1fs;
    power_known = 1;
    read_power();
    drive_outputs();
  end

  // Catch a change of pd between steps
  always @(pd)
    if (power_known) begin
      read_power();
      drive_outputs();
    end

  // Catch a code change between steps
  always @(t0, t1, t2, t3, t4)
    if ($realtime > 0) begin
      read_code();
      drive_outputs();
    end

endmodule
