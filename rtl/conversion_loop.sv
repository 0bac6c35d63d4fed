module conversion_loop (
  input  logic        drive,
  input  logic        ref_early,
  input  logic        ref_late,
  input  logic        cco_clk,
  input  logic        reset_n,
  input  logic        trim_mode,
  output logic        bitstream,
  output logic [10:0] code,
  output logic        code_valid,
  output logic [2:0]  dither,
  output logic        fault
);

  logic [1:0] drive_sync;
  logic       drive_run;
  logic [1:0] count_sync;
  logic       count_run;
  logic       up;
  logic       up_n;
  logic       sampled_up;
  logic [1:0] fine;
  logic       carry;
  logic       carry_n;
  logic       borrow;
  logic       borrow_n;
  logic       step;
  logic       step_n;
  logic [4:0] coarse;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0] state;  // also read by the cosimulation wrapper
  /* verilator lint_on UNUSEDSIGNAL */
  logic       sample;
  logic       reference;
  logic [2:0] lfsr_bits;
  logic [10:0] window_code;
  logic       window_valid;

  // reset release in the drive domain
  always_ff @(posedge drive or negedge reset_n)
    if (!reset_n)
      drive_sync <= 2'b00;
    else
      drive_sync <= {drive_sync[0], 1'b1};

  assign drive_run = drive_sync[1];

  // drive_run re-timed into cco_clk, so the counter leaves 64 on the third or
  // fourth cco_clk edge after a drive rising edge. trim mode releases the
  // counter without drive edges, so the centre can be trimmed with the drive
  // stopped and no bridge current in the ring.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge cco_clk or negedge reset_n)
    if (!reset_n)
      count_sync <= 2'b00;
    else
      count_sync <= {count_sync[0], drive_run | trim_mode};
  /* verilator lint_on SYNCASYNCNET */

  assign count_run = count_sync[1];

  // counter
  direction u_direction (
    .clk        (cco_clk),
    .reset_n    (count_run),
    .reference  (reference),
    .force_up   (trim_mode),
    .up         (up),
    .up_n       (up_n),
    .sampled_up (sampled_up)
  );

  gray_counter u_fine (
    .clk      (cco_clk),
    .reset_n  (count_run),
    .up       (up),
    .up_n     (up_n),
    .count    (fine),
    .carry    (carry),
    .carry_n  (carry_n),
    .borrow   (borrow),
    .borrow_n (borrow_n),
    .step     (step),
    .step_n   (step_n)
  );

  coarse_counter u_coarse (
    .clk      (cco_clk),
    .reset_n  (count_run),
    .carry    (carry),
    .carry_n  (carry_n),
    .borrow   (borrow),
    .borrow_n (borrow_n),
    .step     (step),
    .step_n   (step_n),
    .count    (coarse)
  );

  // the registers as they stand: coarse bit k follows the count k + 2 edges late and the msb
  // counter_pkg::LAG edges late, from counter_pkg::START at the release
  assign state = {coarse, fine};

  // drive domain
  quantizer u_quantizer (
    .drive     (drive),
    .reset_n   (drive_run),
    .msb       (state[6]),
    .ref_early (ref_early),
    .ref_late  (ref_late),
    .bit_out   (sample),
    .reference (reference)
  );

  sinc1_decimator u_decimator (
    .drive      (drive),
    .reset_n    (drive_run),
    .bit_in     (sample),
    .code       (window_code),
    .code_valid (window_valid)
  );

  dither u_dither (
    .drive   (drive),
    .reset_n (drive_run),
    .dither  (lfsr_bits)
  );

  monitor u_monitor (
    .drive     (drive),
    .ref_early (ref_early),
    .ref_late  (ref_late),
    .reset_n   (reset_n),
    .drive_run (drive_run),
    .trim_mode (trim_mode),
    .up        (sampled_up),
    .fault     (fault)
  );

  // a fault reads as full scale, and code_valid stays high with it, so a
  // controller that waits for code_valid reads it even with the drive stopped
  assign code       = fault ? '1 : window_code;
  assign code_valid = window_valid || fault;

  // trim mode brings the free-running msb (cco_clk / 128) out on the bitstream
  assign bitstream = trim_mode ? state[6] : sample;
  assign dither    = trim_mode ? 3'b100 : lfsr_bits;

endmodule
