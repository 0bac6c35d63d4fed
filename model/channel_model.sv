module channel_model;

  localparam real PI = 3.14159265358979323846;
  localparam int MAX_ORDERS = 16;
  localparam int MAX_POINTS = 256;
  localparam int MAX_PERIODS = 10000000;
  localparam int CACHE = 8;
  localparam int PACK = 16;

  // gauss-legendre subintervals a drive period; the 9th harmonic gets 28 of them a cycle
  localparam int SUBINTERVALS = 256;

  // count_sync holds the counter in reset for two cco_clk edges after the release drive edge
  localparam int HELD_EDGES = 2;

  // the sampled state follows the count this many cco_clk edges late
  localparam int LAG = counter_pkg::LAG;

  // drive-domain logic of the product
  logic        drive = 1'b0;
  logic        run = 1'b1;
  logic        msb = 1'b1;
  logic        bit_out;
  logic [2:0]  lfsr_word;
  logic [10:0] code;
  logic        code_valid;

  // both references are low at every drive edge, the only instants at which the logic is clocked
  quantizer u_quantizer (
    .drive     (drive),
    .reset_n   (run),
    .msb       (msb),
    .ref_early (1'b0),
    .ref_late  (1'b0),
    .bit_out   (bit_out),
    /* verilator lint_off PINCONNECTEMPTY */
    .reference ()
    /* verilator lint_on PINCONNECTEMPTY */
  );

  dither u_dither (
    .drive   (drive),
    .reset_n (run),
    .dither  (lfsr_word)
  );

  sinc1_decimator u_decimator (
    .drive      (drive),
    .reset_n    (run),
    .bit_in     (bit_out),
    .code       (code),
    .code_valid (code_valid)
  );

  // case parameters
  int     periods;
  bit     dithered;
  longint unsigned seed;
  real    noise_cycles;
  real    release_phase;
  real    period;
  real    omega;
  real    clock_delay;
  real    early_rise;
  real    early_fall;
  real    late_rise;
  real    late_fall;
  real    dither_step [3];
  logic [2:0] curve_word;
  int     orders;
  real    order [MAX_ORDERS];
  real    amplitude [MAX_ORDERS];
  real    phase [MAX_ORDERS];
  real    gain [MAX_ORDERS];
  real    shift [MAX_ORDERS];
  int     points;
  real    curve_current [MAX_POINTS];
  real    curve_frequency [MAX_POINTS];
  real    curve_slope [MAX_POINTS];
  int     delay_points;
  real    delay_current [MAX_POINTS];
  real    delay_extra [MAX_POINTS];
  real    lengths [];

  // ring and counter
  real    ring_phase;
  int     held;
  bit     last_sample;
  bit     sample_before;
  int     down_edges;
  int     state;
  longint unsigned random_state;

  // segment integrals already done in this case
  real    cache_start [CACHE];
  real    cache_stop [CACHE];
  real    cache_value [CACHE];
  int     cache_used;

  int     input_file;
  int     output_file;
  string  input_name;
  string  output_name;

  task automatic read_word(input string name);
    string word;
    if ($fscanf(input_file, " %s", word) != 1 || word != name)
      $fatal(1, "model input: expected '%s', read '%s'", name, word);
  endtask

  function automatic real read_real(input string name);
    real value;
    if ($fscanf(input_file, " %f", value) != 1)
      $fatal(1, "model input: %s is not a number", name);
    if (value != value || value - value != 0.0)
      $fatal(1, "model input: %s is not finite", name);
    return value;
  endfunction

  function automatic int read_int(input string name, input int low, input int high);
    int value;
    if ($fscanf(input_file, " %d", value) != 1)
      $fatal(1, "model input: %s is not an integer", name);
    if (value < low || value > high)
      $fatal(1, "model input: %s = %0d lies outside %0d to %0d", name, value, low, high);
    return value;
  endfunction

  task automatic read_case(input int index);
    real early_deg, late_deg;

    read_word("case");
    void'(read_int("case", index, index));
    read_word("periods");
    periods = read_int("periods", 1, MAX_PERIODS);
    read_word("dither");
    dithered = read_int("dither", 0, 1) == 1;
    read_word("seed");
    if ($fscanf(input_file, " %d", seed) != 1)
      $fatal(1, "model input: seed is not an integer");
    read_word("noise_cycles");
    noise_cycles = read_real("noise_cycles");
    read_word("ring_phase");
    release_phase = read_real("ring_phase");
    read_word("period");
    period = read_real("period");
    read_word("clock_delay");
    clock_delay = read_real("clock_delay");
    read_word("references");
    early_deg = read_real("early");
    late_deg = read_real("late");
    read_word("early_delays");
    early_rise = period * early_deg / 360.0 + read_real("early rise");
    early_fall = period * (early_deg + 180.0) / 360.0 + read_real("early fall");
    read_word("late_delays");
    late_rise = period * late_deg / 360.0 + read_real("late rise");
    late_fall = period * (late_deg + 180.0) / 360.0 + read_real("late fall");
    read_word("dither_steps");
    for (int bit_index = 0; bit_index < 3; bit_index++)
      dither_step[bit_index] = read_real("dither step");
    read_word("curve_word");
    curve_word = 3'(read_int("curve_word", 0, 7));

    read_word("harmonics");
    orders = read_int("harmonics", 1, MAX_ORDERS);
    for (int k = 0; k < orders; k++) begin
      order[k] = read_int("order", 1, 1023);
      amplitude[k] = read_real("amplitude");
      phase[k] = PI / 180.0 * read_real("phase");
      gain[k] = read_real("gain");
      shift[k] = PI / 180.0 * read_real("shift");
    end

    read_word("curve");
    points = read_int("curve", 2, MAX_POINTS);
    for (int j = 0; j < points; j++) begin
      curve_current[j] = read_real("current");
      curve_frequency[j] = read_real("frequency");
      curve_slope[j] = read_real("slope");
      if (j > 0 && !(curve_current[j] > curve_current[j - 1]))
        $fatal(1, "model input: curve currents do not rise at point %0d", j);
    end

    read_word("delays");
    delay_points = read_int("delays", 0, MAX_POINTS);
    for (int j = 0; j < delay_points; j++) begin
      delay_current[j] = read_real("delay current");
      delay_extra[j] = read_real("delay");
      if (j > 0 && !(delay_current[j] > delay_current[j - 1]))
        $fatal(1, "model input: delay currents do not rise at point %0d", j);
    end

    read_word("lengths");
    lengths = new[read_int("lengths", 0, MAX_PERIODS)];
    if (lengths.size() != 0 && lengths.size() != periods)
      $fatal(1, "model input: %0d period lengths for %0d periods", lengths.size(), periods);
    foreach (lengths[n])
      lengths[n] = read_real("length");
    read_word("end");

    if (!(period > 0.0) || !(noise_cycles >= 0.0) || !(release_phase > 0.0 && release_phase <= 1.0))
      $fatal(1, "model input: case %0d has a bad period, noise or ring phase", index);
    if (!(0.0 < early_rise && early_rise < early_fall && early_fall < period)
        || !(0.0 < late_rise && late_rise < late_fall && late_fall < period))
      $fatal(1, "model input: case %0d has reference edges outside the period", index);
    omega = 2.0 * PI / period;
  endtask

  // i(t) = sum g_k a_k sin(k w t + phi_k + beta_k), t from the drive's rising edge
  function automatic real buffer_current(input real t);
    real sum = 0.0;
    for (int k = 0; k < orders; k++)
      sum += gain[k] * amplitude[k] * $sin(order[k] * omega * t + phase[k] + shift[k]);
    return sum;
  endfunction

  // cubic hermite through the curve's points, a straight line beyond its ends
  function automatic real curve(input real current);
    int low = 0;
    int high = points - 1;
    real width, u;
    if (current <= curve_current[0])
      return curve_frequency[0] + curve_slope[0] * (current - curve_current[0]);
    if (current >= curve_current[high])
      return curve_frequency[high] + curve_slope[high] * (current - curve_current[high]);
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (curve_current[middle] <= current)
        low = middle;
      else
        high = middle;
    end
    width = curve_current[high] - curve_current[low];
    u = (current - curve_current[low]) / width;
    return (2.0 * u * u * u - 3.0 * u * u + 1.0) * curve_frequency[low]
         + (u * u * u - 2.0 * u * u + u) * width * curve_slope[low]
         + (-2.0 * u * u * u + 3.0 * u * u) * curve_frequency[high]
         + (u * u * u - u * u) * width * curve_slope[high];
  endfunction

  // f(t) at the counter's clock pin, which sees the ring a clock-path delay late
  function automatic real ring_frequency(input real t);
    return curve(buffer_current(t - clock_delay));
  endfunction

  // the level shifter's delay beyond its part of clock_delay, which grows as the ring slows and
  // its taps' edges with it; straight between points and held beyond the ends
  function automatic real extra_delay(input real t);
    real current;
    int  j;
    if (delay_points == 0)
      return 0.0;
    current = buffer_current(t - clock_delay);
    if (current <= delay_current[0])
      return delay_extra[0];
    if (current >= delay_current[delay_points - 1])
      return delay_extra[delay_points - 1];
    j = 1;
    while (delay_current[j] < current)
      j++;
    return delay_extra[j - 1] + (delay_extra[j] - delay_extra[j - 1])
         * (current - delay_current[j - 1]) / (delay_current[j] - delay_current[j - 1]);
  endfunction

  // ring cycles at the clock pin from start to stop: the integral of f(t) between the instants
  // whose edges reach the pin then, three-point gauss-legendre on each subinterval
  function automatic real ring_cycles(input real start, input real stop);
    int  steps;
    real width, middle, half, sum, first, last;
    for (int entry = 0; entry < cache_used; entry++)
      if (cache_start[entry] == start && cache_stop[entry] == stop)
        return cache_value[entry];

    first = start - extra_delay(start);
    last = stop - extra_delay(stop);

    steps = $rtoi($ceil((last - first) / period * SUBINTERVALS));
    if (steps < 1)
      steps = 1;
    width = (last - first) / steps;
    half = width / 2.0;
    sum = 0.0;
    for (int step = 0; step < steps; step++) begin
      middle = first + (step + 0.5) * width;
      sum += 5.0 / 9.0 * ring_frequency(middle - half * 0.7745966692414834)
           + 8.0 / 9.0 * ring_frequency(middle)
           + 5.0 / 9.0 * ring_frequency(middle + half * 0.7745966692414834);
    end
    sum *= half;

    if (cache_used < CACHE) begin
      cache_start[cache_used] = start;
      cache_stop[cache_used] = stop;
      cache_value[cache_used] = sum;
      cache_used++;
    end
    return sum;
  endfunction

  // splitmix64, then box-muller
  function automatic real uniform();
    longint unsigned mixed;
    random_state += 64'h9e3779b97f4a7c15;
    mixed = random_state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hbf58476d1ce4e5b9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94d049bb133111eb;
    mixed = mixed ^ (mixed >> 31);
    return ($itor(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // one cco_clk rising edge at each whole cycle of the ring's phase; the direction flip-flop
  // samples the reference on each edge, its copy takes the sample an edge later, and the count
  // follows the copy, so each edge counts the way the reference stood two edges earlier.
  // down_edges counts the edges since the count last went up
  task automatic count_one(input bit up);
    state += up ? 1 : -1;
    down_edges = up ? 0 : down_edges + 1;
  endtask

  task automatic count_edges(input int edges, input bit level);
    int skipped = edges < held ? edges : held;
    int counted = edges - skipped;
    held -= skipped;
    if (counted > 0) begin
      count_one(sample_before);
      if (counted > 1)
        count_one(last_sample);
      if (counted > 2) begin
        state += (counted - 2) * (level ? 1 : -1);
        down_edges = level ? 0 : down_edges + counted - 2;
      end
      sample_before = counted > 1 ? level : last_sample;
      last_sample = level;
      state = ((state % 128) + 128) % 128;
    end
  endtask

  task automatic segment(input real start, input real stop, input bit level, input real dither_frequency);
    real advance;
    int  edges;
    advance = ring_cycles(start, stop) + dither_frequency * (stop - start);

    // white frequency noise, an estimate: a random walk of the phase, noise_cycles rms a period
    if (noise_cycles > 0.0)
      advance += noise_cycles * $sqrt((stop - start) / period) * gaussian();
    ring_phase += advance;
    if (ring_phase < 0.0)
      $fatal(1, "the ring's phase ran backwards over %g s", stop - start);
    edges = $rtoi($floor(ring_phase));
    ring_phase -= edges;
    count_edges(edges, level);
  endtask

  task automatic run_case(input int index);
    logic [16 * PACK - 1:0] line;
    int                     filled;
    int                     code_period [$];
    int                     code_value [$];
    real                    length;
    real                    rise;
    real                    fall;
    real                    dither_frequency;
    logic [2:0]             word;
    logic [6:0]             sampled;

    cache_used = 0;
    random_state = seed;
    state = 64;
    held = HELD_EDGES;
    last_sample = 1'b0;
    sample_before = 1'b0;
    down_edges = 0;
    // release_phase is the fraction of a ring cycle from the release drive edge to the next edge
    ring_phase = 1.0 - release_phase;

    // reset, then the release drive edge, which the logic still sees in reset
    msb = 1'b1;
    run = 1'b0;
    #1;
    drive = 1'b1;
    #1;
    run = 1'b1;
    drive = 1'b0;
    #1;

    $fwrite(output_file, "case %0d %0d noise_cycles_estimate %g\n", index, periods, noise_cycles);
    line = '0;
    filled = 0;
    for (int n = 0; n < periods; n++) begin
      length = lengths.size() != 0 ? lengths[n] : period;
      rise = bit_out ? late_rise : early_rise;
      fall = bit_out ? late_fall : early_fall;
      if (!(fall < length))
        $fatal(1, "model input: case %0d period %0d ends before the reference falls", index, n);

      // f(t) = curve(i(t)) + (dither_word - curve_word) * dither_step, the pins' steps as measured
      word = dithered ? lfsr_word : 3'b000;
      dither_frequency = 0.0;
      for (int bit_index = 0; bit_index < 3; bit_index++) begin
        if (word[bit_index])
          dither_frequency += dither_step[bit_index];
        if (curve_word[bit_index])
          dither_frequency -= dither_step[bit_index];
      end

      segment(0.0, rise, 1'b0, dither_frequency);
      segment(rise, fall, 1'b1, dither_frequency);
      segment(fall, length, 1'b0, dither_frequency);

      // the next drive edge clocks the quantizer, the lfsr and the decimator. The counter leaves
      // reset at 64 - LAG and its msb follows it LAG edges late; both references have been low for
      // LAG edges or more, so the state sampled is the count plus LAG, which state holds from 64
      if (down_edges < LAG)
        $fatal(1, "case %0d period %0d: only %0d edges counted down before the drive edge", index, n,
               down_edges);
      sampled = 7'(state);
      msb = sampled[6];
      drive = 1'b1;
      #1;
      if (code_valid) begin
        code_period.push_back(n + 1);
        code_value.push_back(int'(code));
      end
      line = {line[16 * (PACK - 1) - 1:0], bit_out, word, 5'b00000, sampled};
      filled++;
      if (filled == PACK || n == periods - 1) begin
        line = line << (16 * (PACK - filled));
        $fwrite(output_file, "%064x\n", line);
        line = '0;
        filled = 0;
      end
      drive = 1'b0;
      #1;
    end

    $fwrite(output_file, "codes %0d", code_value.size());
    foreach (code_value[entry])
      $fwrite(output_file, " %0d %0d", code_period[entry], code_value[entry]);
    $fwrite(output_file, "\nend\n");
  endtask

  initial begin
    int cases;
    if (!$value$plusargs("input=%s", input_name) || !$value$plusargs("output=%s", output_name))
      $fatal(1, "usage: channel_model +input=FILE +output=FILE");
    input_file = $fopen(input_name, "r");
    if (input_file == 0)
      $fatal(1, "cannot open %s", input_name);
    output_file = $fopen(output_name, "w");
    if (output_file == 0)
      $fatal(1, "cannot open %s", output_name);

    read_word("gwatsense_model");
    void'(read_int("version", 1, 1));
    read_word("cases");
    cases = read_int("cases", 1, 100000);
    $fwrite(output_file, "gwatsense_model 1\ncases %0d\n", cases);
    for (int index = 0; index < cases; index++) begin
      read_case(index);
      run_case(index);
    end
    read_word("done");
    $fwrite(output_file, "done\n");
    $fclose(output_file);
    $fclose(input_file);
    $finish;
  end

endmodule
