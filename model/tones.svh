// Tones for the model's benches

// Include inside a bench module that declares STEP, PI, inp, inn, vcm,
// out_diff, amplitude, phase and omega.

// Set the differential tone around vcm
task automatic drive;
  real level;
  level = amplitude * $sin(phase);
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
task automatic tone_gain(input real hz, input integer periods, input real settle, input real shortest,
                         output real gain);
  real value, reference, span, weight, c, s;
  real sw, sc, ss, scc, scs, sss, sy, syc, sys;
  real m11, m12, m13, m22, m23, m33, determinant, a, b;
  integer count, whole;
  omega = 2.0 * PI * hz;
  repeat ($rtoi(settle / STEP)) tick(value, reference);

  // Stretch the window to whole periods of at least the shortest span
  whole = periods;
  while (whole / hz < shortest) whole++;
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
  gain = $sqrt(a * a + b * b) / amplitude;
  if (!(gain > 0.0) || (gain - gain) != 0.0) $fatal(1, "tone %g Hz gave gain %g", hz, gain);
endtask
