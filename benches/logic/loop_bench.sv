`timescale 1ns / 1fs

module loop_bench;

  localparam real PI = 3.14159265358979;
  localparam real THIRD_HARMONIC = 0.25;
  localparam real BRIDGE_PEAK = 0.8911;
  localparam real DITHER_CYCLES = 1.15;
  localparam int WINDOW = 2000;
  localparam int FULL_SCALE = 2047;

  typedef enum int {RUNNING, LOW, HIGH} pin_state_t;

  logic drive, ref_early, ref_late, cco_clk;
  logic reset_n = 0, trim_mode = 0;
  wire [23:0] out;

  conversion_loop_cosim dut (
    .in  ({trim_mode, reset_n, cco_clk, ref_late, ref_early, drive}),
    .out (out)
  );

  wire        fault      = out[0];
  wire        bitstream  = out[1];
  wire [10:0] code       = out[12:2];
  wire        code_valid = out[13];
  wire [2:0]  dither     = out[16:14];
  wire [6:0]  state      = out[23:17];

  // analog side: phase generator, bridge current and ring
  real period = 500.0;
  real centre = 500e6;
  real half_swing = 240e6;
  real theta = 0.0;
  real drive_start = 0.0;
  bit  phases_stopped = 0;
  logic drive_wave = 0, early_wave = 0, late_wave = 0, ring_wave = 0;
  pin_state_t drive_pin = RUNNING, early_pin = RUNNING, late_pin = RUNNING, clock_pin = RUNNING;

  function automatic logic pin(pin_state_t mode, logic wave);
    return mode == RUNNING ? wave : mode == HIGH;
  endfunction

  always_comb begin
    drive     = pin(drive_pin, drive_wave);
    ref_early = pin(early_pin, early_wave);
    ref_late  = pin(late_pin, late_wave);
    cco_clk   = pin(clock_pin, ring_wave);
  end

  // edges at 0, 70, 110, 180, 250 and 290 degrees of the drive
  initial forever begin
    real p;
    p = period;
    if (phases_stopped) begin
      drive_wave = 0;
      early_wave = 0;
      late_wave  = 0;
      #(p);
    end else begin
      drive_start = $realtime;
      drive_wave  = 1;
      #(p * 70 / 360) early_wave = 1;
      #(p * 40 / 360) late_wave = 1;
      #(p * 70 / 360) drive_wave = 0;
      #(p * 70 / 360) early_wave = 0;
      #(p * 40 / 360) late_wave = 0;
      #(p * 70 / 360);
    end
  end

  // the bridge current is a driven response, so it stops with the drive pin
  function automatic real ring_frequency(real now);
    real phase, current, steps;
    steps = trim_mode ? 0.0 : real'(dither);
    if (phases_stopped || drive_pin != RUNNING)
      current = 0.0;
    else begin
      phase = 2 * PI * (now - drive_start) / period + theta * PI / 180;
      current = ($sin(phase) + THIRD_HARMONIC * $sin(3 * phase)) / BRIDGE_PEAK;
    end
    return centre + steps * DITHER_CYCLES * 1e9 / period + half_swing * current;
  endfunction

  initial forever begin
    #(0.5e9 / ring_frequency($realtime));
    ring_wave = !ring_wave;
  end

  // checks
  int checks = 0;
  int failures = 0;

  task automatic check(string name, bit ok, string detail = "");
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s %s", name, detail);
    end else
      $display("pass %s %s", name, detail);
  endtask

  // ideal up/down count beside the pipelined counter. The count moves on each cco_clk edge by the
  // reference that the direction sampled two edges earlier (its sampler and the copy leave reset
  // low), and the state that the wrapper reads is the count counter_pkg::LAG edges earlier. The
  // count leaves reset at counter_pkg::START and its first counted edge goes down, so the state
  // leaves START for START - 1 LAG edges after the release; the count is then replayed from the
  // release with the references sampled since
  localparam int LAG = counter_pkg::LAG;
  localparam int HISTORY = 64;
  localparam logic [6:0] START = counter_pkg::START;

  bit   model_on = 0;
  int   release_edges = 0;
  int   release_cycles = 0;
  int   clock_edges = 0;
  int   released_at = 0;
  logic [6:0] first_state;
  logic model_bit;
  logic sampled_reference [HISTORY];
  logic [6:0] ideal_count [HISTORY];
  int   model_errors = 0;
  int   held_errors = 0;
  int   reversals_up[4];
  int   reversals_down[4];
  int   turns_after_carry[2:6];
  int   turns_after_borrow[2:6];
  int   first_edge_turns = 0;
  int   wraps_up = 0;
  int   wraps_down = 0;

  function automatic logic counted_up(int index);
    return index - 2 >= released_at ? sampled_reference[(index - 2) % HISTORY] : 1'b0;
  endfunction

  // the count after edge index, with the coverage of turns at every fine count, at every carry
  // and borrow of each coarse stage and at the first edge that can turn
  task automatic advance(int index);
    logic [6:0] count_before, count_after, mask;
    logic up_now, up_last;
    count_before = index == released_at ? START : ideal_count[(index - 1) % HISTORY];
    up_now = counted_up(index);
    count_after = up_now ? count_before + 7'd1 : count_before - 7'd1;
    ideal_count[index % HISTORY] = count_after;
    if (up_now && count_after == 0) wraps_up++;
    if (!up_now && count_after == 127) wraps_down++;
    if (index > released_at) begin
      up_last = counted_up(index - 1);
      if (up_now != up_last) begin
        if (up_now) reversals_up[count_before[1:0]]++;
        else reversals_down[count_before[1:0]]++;
        for (int level = 2; level <= 6; level++) begin
          mask = 7'((1 << level) - 1);
          if (!up_now && (count_before & mask) == 0) turns_after_carry[level]++;
          if (up_now && (count_before & mask) == mask) turns_after_borrow[level]++;
        end
        if (index == released_at + 2) first_edge_turns++;
      end
    end
  endtask

  always @(posedge drive) if (reset_n && !trim_mode) begin
    release_edges++;
    if (model_on)
      model_bit = state[6];
  end

  // the reference is taken at the edge itself, so that a drive edge right after it reads the new
  // state; the counter's state is compared once its flip-flops have settled
  always @(posedge cco_clk) if (reset_n) begin
    logic [6:0] previous;
    int index;
    previous = state;
    index = clock_edges;
    sampled_reference[index % HISTORY] = trim_mode || (model_bit ? ref_late : ref_early);
    clock_edges++;
    if (release_edges >= 2 && !model_on) release_cycles++;
    #1ps;
    if (model_on) begin
      advance(index);
      if (state != ideal_count[(index - LAG) % HISTORY]) begin
        model_errors++;
        if (model_errors <= 3)
          $display("state %0d where the count %0d edges earlier is %0d at %0.3f ns", state, LAG,
                   ideal_count[(index - LAG) % HISTORY], $realtime);
      end
    end else if (state != previous) begin
      model_on = 1;
      first_state = state;
      released_at = index - LAG;
      for (int replay = released_at; replay <= index; replay++)
        advance(replay);
      if (state != ideal_count[(index - LAG) % HISTORY]) model_errors++;
    end else if (state != START)
      held_errors++;
  end

  // decimator: the code is the sum of the 2000 bits before the edge that raises code_valid
  int bits[WINDOW];
  int bit_count = 0;
  int window_sum = 0;
  int valid_edges = 0;
  int last_valid_edge = -1;
  int code_errors = 0;
  int width_errors = 0;
  int spacing_errors = 0;
  int first_valid_edge = -1;
  int edge_index = 0;
  logic valid_before = 0;

  always @(posedge drive) if (reset_n && !trim_mode) begin
    #1;
    edge_index++;
    if (code_valid && !fault) begin
      if (bit_count >= WINDOW && int'(code) != window_sum) begin
        code_errors++;
        $display("code %0d where the window holds %0d ones", code, window_sum);
      end
      if (valid_before) width_errors++;
      if (first_valid_edge < 0) first_valid_edge = edge_index;
      else if (edge_index - last_valid_edge != WINDOW) spacing_errors++;
      last_valid_edge = edge_index;
      valid_edges++;
    end
    valid_before = code_valid;
    if (bit_count >= WINDOW) window_sum -= bits[bit_count % WINDOW];
    bits[bit_count % WINDOW] = int'(bitstream);
    window_sum += int'(bitstream);
    bit_count++;
  end

  // fault watch over the drive edges
  int fault_edges = 0;

  always @(posedge drive_wave) if (reset_n && !trim_mode && fault) fault_edges++;

  task automatic pins_running();
    drive_pin = RUNNING;
    early_pin = RUNNING;
    late_pin  = RUNNING;
    clock_pin = RUNNING;
  endtask

  task automatic restart(real drive_period, real ring_centre, real swing, real phase_deg);
    reset_n = 0;
    trim_mode = 0;
    pins_running();
    phases_stopped = 0;
    period = drive_period;
    centre = ring_centre;
    half_swing = swing / 2;
    theta = phase_deg;
    repeat (3) @(posedge drive_wave);
    model_on = 0;
    release_edges = 0;
    release_cycles = 0;
    clock_edges = 0;
    model_errors = 0;
    held_errors = 0;
    model_bit = 1;
    bit_count = 0;
    window_sum = 0;
    valid_edges = 0;
    last_valid_edge = -1;
    first_valid_edge = -1;
    code_errors = 0;
    width_errors = 0;
    spacing_errors = 0;
    edge_index = 0;
    valid_before = 0;
    fault_edges = 0;
  endtask

  task automatic release_at(real phase);
    #(phase * period);
    reset_n = 1;
  endtask

  task automatic run_periods(int count);
    repeat (count) @(posedge drive_wave);
    #(period / 4);
  endtask

  // normal operation: the release, the counter against its model, the decimator, no fault
  task automatic normal(string name, real drive_period, real ring_low, real ring_high, real phase_deg,
                        real release_phase, int windows = 1);
    restart(drive_period, (ring_low + ring_high) / 2, ring_high - ring_low, phase_deg);
    release_at(release_phase);
    run_periods(windows * WINDOW + 5);
    check({name, ".release"}, model_on && held_errors == 0 && release_cycles inside {LAG + 3, LAG + 4}
          && first_state == START - 7'd1,
          $sformatf("state held at %0d, left for %0d on cco_clk edge %0d after the second drive edge", START,
                    first_state, release_cycles));
    check({name, ".counter"}, model_errors == 0,
          $sformatf("%0d states off the count %0d edges earlier", model_errors, LAG));
    check({name, ".decimator"},
          valid_edges == windows && code_errors == 0 && width_errors == 0 && spacing_errors == 0
          && first_valid_edge == WINDOW + 2,
          $sformatf("%0d windows, first valid at edge %0d, %0d code, %0d width, %0d spacing errors",
                    valid_edges, first_valid_edge, code_errors, width_errors, spacing_errors));
    check({name, ".no_fault"}, fault_edges == 0 && !fault, $sformatf("fault at %0d edges", fault_edges));
  endtask

  function automatic bit full_scale();
    return fault && int'(code) == FULL_SCALE && code_valid;
  endfunction

  // an input stuck in the middle of a run: the fault and the full-scale code by the rule's time-out
  task automatic stuck(string name, string input_name, pin_state_t level, real timeout);
    real start, found;
    restart(500.0, 500e6, 480e6, 0.0);
    release_at(0.37);
    run_periods(40);
    check({name, ".before"}, fault_edges == 0 && !fault);
    @(negedge drive_wave);
    start = $realtime;
    case (input_name)
      "drive":     drive_pin = level;
      "ref_early": early_pin = level;
      "ref_late":  late_pin = level;
      default:     clock_pin = level;
    endcase
    found = -1;
    while ($realtime - start < 2 * timeout) begin
      #10;
      if (found < 0 && fault) found = $realtime - start;
    end
    check({name, ".fault"}, full_scale() && found > 0 && found <= timeout,
          $sformatf("fault %0d, code %0d, code_valid %0d, %0.0f ns after the input stuck", fault, code,
                    code_valid, found));
  endtask

  // an input stuck from before the release
  task automatic stuck_from_release(string name, string input_name, real timeout);
    real start, found;
    restart(500.0, 500e6, 480e6, 0.0);
    if (input_name == "drive") drive_pin = LOW;
    else clock_pin = LOW;
    release_at(0.61);
    start = $realtime;
    found = -1;
    while ($realtime - start < 2 * timeout) begin
      #10;
      if (found < 0 && fault) found = $realtime - start;
    end
    check({name, ".fault"}, full_scale() && found > 0 && found <= timeout,
          $sformatf("fault %0d, code %0d, %0.0f ns after the release", fault, code, found));
  endtask

  // trim mode: the drive and both references stopped (or running), the msb at cco_clk / 128, no fault
  task automatic trim(string name, bit phases_run);
    real first, last;
    int  edges, raised;
    reset_n = 0;
    trim_mode = 1;
    pins_running();
    phases_stopped = !phases_run;
    centre = 437e6;
    half_swing = 0;
    model_on = 0;
    clock_edges = 0;
    model_errors = 0;
    held_errors = 0;
    #(1000);
    reset_n = 1;
    #(500);
    edges = 0;
    raised = 0;
    first = 0;
    last = 0;
    fork
      begin
        repeat (11) begin
          @(posedge bitstream);
          if (edges == 0) first = $realtime;
          last = $realtime;
          edges++;
        end
      end
      begin
        repeat (20000) begin
          #1;
          if (fault || code_valid) raised++;
        end
      end
    join
    check({name, ".msb"}, edges == 11 && ((last - first) / 10) * centre / 1e9 > 127.9
          && ((last - first) / 10) * centre / 1e9 < 128.1,
          $sformatf("%0.2f cycles a bitstream period", ((last - first) / 10) * centre / 1e9));
    check({name, ".counter"}, model_on && model_errors == 0 && held_errors == 0 && first_state == START - 7'd1,
          $sformatf("left %0d for %0d, %0d states off the count %0d edges earlier", START, first_state,
                    model_errors, LAG));
    check({name, ".dither"}, dither == 3'b100);
    check({name, ".no_fault"}, raised == 0, $sformatf("fault or code_valid raised for %0d ns", raised));
    trim_mode = 0;
    phases_stopped = 0;
  endtask

  // the whole bench takes 8.3 ms, so a run past 20 ms is stuck waiting for an edge
  initial begin
    #20ms;
    check("watchdog", 0, "the bench did not finish within 20 ms");
    $display("checks %0d", checks);
    $display("failures %0d", failures);
    $finish;
  end

  initial begin
    // the ring's range and the drive across the bank's re-centring
    normal("normal_2mhz_early",  500.0, 260e6,  740e6,   8.0, 0.13, 2);
    normal("normal_2mhz_late",   500.0, 260e6,  740e6,  -8.0, 0.89);
    normal("normal_2mhz_top",    500.0, 700e6, 1200e6,   4.0, 0.37);
    normal("normal_1p43mhz_top", 700.0, 800e6, 1200e6,   0.0, 0.61);
    normal("normal_1p43mhz_low", 700.0, 250e6,  550e6,  -4.0, 0.05);
    normal("normal_3p33mhz_low", 300.0, 400e6,  900e6,   6.0, 0.50);
    normal("normal_3p33mhz_top", 300.0, 600e6, 1200e6,  -6.0, 0.75);

    // every reversal at every fine count, and the coarse count's wrap both ways
    for (int fine = 0; fine < 4; fine++) begin
      check($sformatf("coverage.reversal_up_at_%0d", fine), reversals_up[fine] > 0,
            $sformatf("%0d times", reversals_up[fine]));
      check($sformatf("coverage.reversal_down_at_%0d", fine), reversals_down[fine] > 0,
            $sformatf("%0d times", reversals_down[fine]));
    end
    for (int level = 2; level <= 6; level++) begin
      check($sformatf("coverage.borrow_after_carry_%0d", level), turns_after_carry[level] > 0,
            $sformatf("%0d times", turns_after_carry[level]));
      check($sformatf("coverage.carry_after_borrow_%0d", level), turns_after_borrow[level] > 0,
            $sformatf("%0d times", turns_after_borrow[level]));
    end
    check("coverage.wrap_up", wraps_up > 0, $sformatf("%0d times", wraps_up));
    check("coverage.wrap_down", wraps_down > 0, $sformatf("%0d times", wraps_down));

    // time-outs in drive periods: four reference periods and two to re-time the toggle for the
    // drive; two quiet periods, the re-timing of the direction and the periods until the loop
    // selects a stuck reference for a reference or cco_clk
    stuck("stuck_drive_low",      "drive",     LOW,  8 * 500.0);
    stuck("stuck_drive_high",     "drive",     HIGH, 8 * 500.0);
    stuck("stuck_ref_early_low",  "ref_early", LOW,  8 * 500.0);
    stuck("stuck_ref_early_high", "ref_early", HIGH, 8 * 500.0);
    stuck("stuck_ref_late_low",   "ref_late",  LOW,  8 * 500.0);
    stuck("stuck_ref_late_high",  "ref_late",  HIGH, 8 * 500.0);
    stuck("stuck_cco_clk_low",    "cco_clk",   LOW,  8 * 500.0);
    stuck("stuck_cco_clk_high",   "cco_clk",   HIGH, 8 * 500.0);
    stuck_from_release("stuck_drive_from_release", "drive", 8 * 500.0);
    stuck_from_release("stuck_cco_clk_from_release", "cco_clk", 8 * 500.0);

    trim("trim_drive_stopped", 0);
    trim("trim_drive_running", 1);
    check("coverage.turn_on_first_edge", first_edge_turns > 0, $sformatf("%0d times", first_edge_turns));

    $display("checks %0d", checks);
    $display("failures %0d", failures);
    $finish;
  end

endmodule
