// model bench stimulus and pulse measurement

  // The including testbench declares STEP_NS, RECORD_NS, iin, outp and outn ahead of this file.

  localparam int PULSES_MAX = 8192;
  localparam int RECORD_STEPS = $rtoi(RECORD_NS / STEP_NS) + 2;
  localparam real BASE_NS = 500.0;
  localparam real PEAK_WINDOW_NS = 400.0;

  // pulses, in time order
  real pulse_at [0:PULSES_MAX - 1];
  real pulse_charge [0:PULSES_MAX - 1];
  int pulse_count = 0;
  int pulse_first = 0;

  // vdiff once a step, sample k holding the outputs of time k*STEP_NS
  real wave [0:RECORD_STEPS - 1];
  int tick = 0;
  int recorded = 0;
  event sampled;

  // queue a trapezoid of the channel testbench (1 ns edges, 3 ns flat), start on the step grid
  task automatic pulse(input real at_ns, input real charge_fc);
    if (pulse_count == PULSES_MAX)
      $fatal(1, "Error: more than %0d pulses", PULSES_MAX);
    if (pulse_count > 0 && at_ns < pulse_at[pulse_count - 1])
      $fatal(1, "Error: pulse at %0.3f ns is queued out of time order", at_ns);
    pulse_at[pulse_count] = at_ns;
    pulse_charge[pulse_count] = charge_fc;
    pulse_count++;
  endtask

  // share of a unit trapezoid's charge delivered x ns after its start
  function automatic real delivered(input real x);
    if (x <= 0.0) return 0.0;
    if (x < 1.0) return x * x / 8.0;
    if (x < 4.0) return (x - 0.5) / 4.0;
    if (x < 5.0) return (3.5 + (x - 4.0) - (x - 4.0) ** 2 / 2.0) / 4.0;
    return 1.0;
  endfunction

  // mean current over the coming step in fC/ns, so that every pulse brings exactly its charge
  function automatic real step_current(input real now);
    real charge;
    charge = 0.0;
    while (pulse_first < pulse_count && pulse_at[pulse_first] + 5.0 <= now)
      pulse_first++;
    for (int index = pulse_first; index < pulse_count && pulse_at[index] < now + STEP_NS; index++)
      charge += pulse_charge[index] *
                (delivered(now + STEP_NS - pulse_at[index]) - delivered(now - pulse_at[index]));
    return charge / STEP_NS;
  endfunction

  function automatic bit is_number(input real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  function automatic int index_of(input real time_ns);
    return $rtoi(time_ns / STEP_NS + 0.5);
  endfunction

  // Drive the input on the model's step grid and read the outputs half a step later,
  // because the model samples and updates on alternate half steps.
  initial begin
    iin = 0.0;
    forever begin
      iin = step_current(tick * STEP_NS) * 1.0e-6;
      #(STEP_NS / 2.0);
      if (tick < RECORD_STEPS) begin
        wave[tick] = outp - outn;
        recorded = tick + 1;
      end
      -> sampled;
      #(STEP_NS / 2.0);
      tick++;
    end
  end

  // wait for the step at this time
  task automatic run_to(input real time_ns);
    if (time_ns > $realtime)
      #(time_ns - $realtime);
  endtask

  // Measure the pulse that starts at at_ns: baseline over the 0.5 us before it, then the
  // peak of the 0.4 us after it, refined by a parabola through the top three samples.
  task automatic measure_pulse(input real at_ns, output real base, output real amplitude,
                               output real peaking_ns, output bit found);
    int start;
    int base_from;
    int peak_to;
    int top;
    real earlier;
    real later;
    real curvature;
    real offset;

    found = 0;
    base = 0.0;
    amplitude = 0.0;
    peaking_ns = 0.0;
    start = index_of(at_ns);
    base_from = start - index_of(BASE_NS);
    peak_to = start + index_of(PEAK_WINDOW_NS);
    if (base_from < 0 || peak_to >= recorded) begin
      $display("Error: pulse at %0.1f ns lies outside the record", at_ns);
      return;
    end

    // average the baseline
    for (int index = base_from; index < start; index++)
      base += wave[index];
    base /= start - base_from;

    // find the top sample inside the window
    top = start;
    for (int index = start; index <= peak_to; index++)
      if (wave[index] > wave[top])
        top = index;
    if (top == start || top == peak_to) begin
      $display("Error: pulse at %0.1f ns has no peak inside its window", at_ns);
      return;
    end

    // Refine the top by a parabola, except on a clipped plateau where the top is the level itself.
    earlier = wave[top - 1];
    later = wave[top + 1];
    curvature = earlier - 2.0 * wave[top] + later;
    offset = curvature < 0.0 && later < wave[top] ? 0.5 * (earlier - later) / curvature : 0.0;
    amplitude = wave[top] - 0.25 * (earlier - later) * offset - base;
    peaking_ns = (top + offset) * STEP_NS - at_ns;
    if (!is_number(base) || !is_number(amplitude) || !is_number(peaking_ns) || amplitude <= 0.0) begin
      $display("Error: pulse at %0.1f ns gives no valid amplitude", at_ns);
      return;
    end

    // A flat or falling record can put its top inside the window by rounding, so the top
    // must also stand clear of both ends of the window.
    if (wave[top] - wave[start] < 0.5 * amplitude || wave[top] - wave[peak_to] < 0.5 * amplitude) begin
      $display("Error: pulse at %0.1f ns has no peak inside its window", at_ns);
      return;
    end
    found = 1;
  endtask

  // largest |vdiff - reference| from from_ns to to_ns
  task automatic largest_deviation(input real from_ns, input real to_ns, input real reference,
                                   output real deviation, output bit found);
    real distance;
    found = 0;
    deviation = 0.0;
    if (index_of(from_ns) < 0 || index_of(to_ns) >= recorded ||
        from_ns >= to_ns) begin
      $display("Error: window %0.1f to %0.1f ns lies outside the record", from_ns, to_ns);
      return;
    end
    for (int index = index_of(from_ns); index <= index_of(to_ns); index++) begin
      distance = wave[index] - reference;
      if (distance < 0.0) distance = -distance;
      if (!is_number(distance)) begin
        $display("Error: vdiff is not a number at %0.1f ns", index * STEP_NS);
        return;
      end
      if (distance > deviation) deviation = distance;
    end
    found = 1;
  endtask
