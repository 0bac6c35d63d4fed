module monitor #(
  parameter int QUIET_PERIODS = 2,
  parameter int IDLE_PERIODS  = 4
) (
  input  logic drive,
  input  logic ref_early,
  input  logic ref_late,
  input  logic reset_n,
  input  logic drive_run,
  input  logic trim_mode,
  input  logic up,
  output logic fault
);

  // nothing here runs on cco_clk, where a flip-flop costs about 30 uW at
  // 500 MHz and its paths must close at 1.2 GHz; a stopped cco_clk freezes the
  // direction, which the direction check sees, and the missing-drive
  // watchdogs run on the references

  localparam int QUIET_BITS = $clog2(QUIET_PERIODS + 1);
  localparam int IDLE_BITS  = $clog2(IDLE_PERIODS + 1);

  logic                  ping;
  logic [1:0]            low_sync;
  logic [1:0]            high_sync;
  logic                  high_seen;
  logic [QUIET_BITS-1:0] quiet;
  logic                  direction_lost;
  logic [1:0]            references;
  logic [1:0]            lost;

  assign references = {ref_late, ref_early};

  // drive edges as a toggle
  always_ff @(posedge drive or negedge reset_n)
    if (!reset_n)
      ping <= 1'b0;
    else
      ping <= !ping;

  // the direction is low at each rising drive edge (both references low for
  // 70 degrees either side) and high at each falling one (the selected
  // reference high for 70 degrees either side), so both samples are steady in
  // normal operation; the reset values read as a turning direction
  always_ff @(negedge drive or negedge drive_run)
    if (!drive_run)
      high_sync <= 2'b11;
    else
      high_sync <= {high_sync[0], up};

  always_ff @(posedge drive or negedge drive_run)
    if (!drive_run) begin
      low_sync  <= 2'b00;
      high_seen <= 1'b1;
    end else begin
      low_sync  <= {low_sync[0], up};
      high_seen <= high_sync[1];
    end

  // stuck reference or stopped cco_clk: a stuck reference is only selected in
  // some periods, so quiet periods add up and are never cleared
  always_ff @(posedge drive or negedge drive_run)
    if (!drive_run) begin
      quiet          <= '0;
      direction_lost <= 1'b0;
    end else if (trim_mode) begin
      quiet          <= '0;
      direction_lost <= 1'b0;
    end else if (low_sync[1] || !high_seen) begin
      if (32'(quiet) == QUIET_PERIODS - 1)
        direction_lost <= 1'b1;
      else
        quiet <= quiet + 1'b1;
    end

  // missing drive: IDLE_PERIODS periods of either reference without a drive
  // edge; each reference samples the toggle 70 degrees or more after it moves
  for (genvar r = 0; r < 2; r++) begin : g_watchdog
    logic [2:0]           ping_sync;
    logic [IDLE_BITS-1:0] idle;
    logic                 expired;

    always_ff @(posedge references[r] or negedge reset_n)
      if (!reset_n) begin
        ping_sync <= 3'b000;
        idle      <= '0;
        expired   <= 1'b0;
      end else begin
        ping_sync <= {ping_sync[1:0], ping};
        if (trim_mode) begin
          idle    <= '0;
          expired <= 1'b0;
        end else if (ping_sync[2] != ping_sync[1])
          idle <= '0;
        else if (32'(idle) == IDLE_PERIODS - 1)
          expired <= 1'b1;
        else
          idle <= idle + 1'b1;
      end

    assign lost[r] = expired;
  end

  assign fault = !trim_mode && (direction_lost || lost != 2'b00);

endmodule
