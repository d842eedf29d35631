// Corner search for the model's benches

// Include inside a bench module that declares a task gain_at(hz, gain),
// which measures one tone.

// Find where the gain falls to level between a tone above it and one below
// Regula falsi in log frequency, halving a stale end, to a relative tolerance.
task automatic refine_corner(input real low, low_gain, high, high_gain, level, tolerance, output real corner);
  real low_error, high_error, middle, middle_error, gain;
  integer side;
  low_error = $ln(low_gain / level);
  high_error = $ln(high_gain / level);
  if (low_error <= 0.0 || high_error >= 0.0)
    $fatal(1, "the tones at %g and %g Hz do not bracket the -3 dB level", low, high);
  side = 0;
  for (int i = 0; i <= 40; i++) begin
    if (i == 40) $fatal(1, "the corner search did not converge");
    middle = $exp(($ln(low) * high_error - $ln(high) * low_error) / (high_error - low_error));
    gain_at(middle, gain);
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
    if ((high - low) / middle < tolerance || middle_error * middle_error < 0.01 * tolerance ** 2) break;
  end
  corner = middle;
endtask
