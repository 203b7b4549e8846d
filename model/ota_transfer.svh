// ============================================================================
// ota_transfer.svh  Finite-gain, settling charge transfer of one OTA
// ============================================================================

// Included in the body of a cell module, whose GAIN_CURVE and TAU parameters
// it reads. Without a curve the OTA gain is taken as 200 dB.

  localparam int CURVE_POINTS_MAX = 64;

  real curve_swing [0:CURVE_POINTS_MAX-1];
  real curve_db    [0:CURVE_POINTS_MAX-1];
  int  curve_points = 0;

  // Gain over swing table, differential output (V) and gain (dB) per line
  initial if (GAIN_CURVE != "") begin : read_curve
    int  file;
    real swing, gain;
    file = $fopen(GAIN_CURVE, "r");
    if (file == 0) $fatal(1, "%m: cannot read %0s", GAIN_CURVE);
    while (curve_points < CURVE_POINTS_MAX && $fscanf(file, "%f %f", swing, gain) == 2) begin
      if (curve_points > 0 && swing <= curve_swing[curve_points-1])
        $fatal(1, "%m: %0s does not rise in swing", GAIN_CURVE);
      curve_swing[curve_points] = swing;
      curve_db[curve_points]    = gain;
      curve_points++;
    end
    $fclose(file);
    if (curve_points < 2) $fatal(1, "%m: %0s holds fewer than two points", GAIN_CURVE);
  end

  // Gain at an output swing, linear in dB between points
  // The end values hold outside the range of the gain bench.
  function automatic real open_loop_gain(input real swing);
    int  low, high, middle;
    real gain_db;
    if (curve_points == 0) return 1.0e10;
    if (swing <= curve_swing[0]) gain_db = curve_db[0];
    else if (swing >= curve_swing[curve_points-1]) gain_db = curve_db[curve_points-1];
    else begin
      low  = 0;
      high = curve_points - 1;
      while (high - low > 1) begin
        middle = (low + high) / 2;
        if (swing < curve_swing[middle]) high = middle;
        else low = middle;
      end
      gain_db = curve_db[low] + (curve_db[high] - curve_db[low])
                * (swing - curve_swing[low]) / (curve_swing[high] - curve_swing[low]);
    end
    return 10.0 ** (gain_db / 20.0);
  endfunction

  // Settled output, where output times (1 + 1/(A beta)) meets the ideal
  // Fixed-point passes converge wherever the gain is flat. Where it falls
  // steeply they swing between two values, so a bisection takes over.
  function automatic real settled_output(input real ideal, input real beta);
    real value, gain, low, high;
    gain = open_loop_gain(ideal);
    repeat (2) begin
      value = ideal / (1.0 + 1.0 / (gain * beta));
      gain  = open_loop_gain(value);
    end
    if ($abs(value * (1.0 + 1.0 / (gain * beta)) - ideal) <= 1.0e-9 * $abs(ideal)) return value;
    low  = 0.0;
    high = ideal;
    repeat (60) begin
      value = (low + high) / 2.0;
      if ($abs(value * (1.0 + 1.0 / (open_loop_gain(value) * beta))) < $abs(ideal)) low = value;
      else high = value;
    end
    return (low + high) / 2.0;
  endfunction

  // One transfer
  // ideal is the output at infinite gain, beta the feedback factor, start the
  // output when the phase begins and duration the time the phase is high (ns).
  function automatic real transfer(input real ideal, input real beta, input real start,
                                   input real duration);
    real settled;
    settled = settled_output(ideal, beta);
    return settled + (start - settled) * $exp(-duration / TAU);
  endfunction
