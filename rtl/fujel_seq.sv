module fujel_seq #(
  parameter int SETTLE_CYCLES = 16,
  parameter int HOLD_CYCLES = 100
) (
  input  logic clk,
  input  logic en,
  input  logic rst_n,
  input  logic above,
  output logic clk_en,
  output logic dis_on,
  output logic div_en,
  output logic comp_en,
  output logic ready,
  output logic busy
);

  localparam int COUNT_WIDTH = $clog2(HOLD_CYCLES + SETTLE_CYCLES);
  localparam logic [COUNT_WIDTH-1:0] HOLD = COUNT_WIDTH'(HOLD_CYCLES);
  localparam logic [COUNT_WIDTH-1:0] SETTLE_START = COUNT_WIDTH'(HOLD_CYCLES + SETTLE_CYCLES - 1);

  // power-down needs no clock: EN low or RST_N low clears the run state at once
  logic run_n;
  assign run_n = en & rst_n;

  // reset synchroniser
  logic [1:0] reset_pipe;
  logic reset_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_sync_n = reset_pipe[1];

  // enable synchroniser, cleared with the run state
  logic [1:0] enable_pipe;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) enable_pipe <= '0;
    else enable_pipe <= {enable_pipe[0], reset_sync_n};

  // above synchroniser for READY only; the clock generator gates the pump itself
  logic [1:0] above_pipe;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) above_pipe <= '0;
    else above_pipe <= {above_pipe[0], above};

  // One counter serves the settle count and the divider hold, which never run together, to keep
  // the register leakage in power-down low. Wake-up loads it above HOLD and counts the settle
  // period down to HOLD, where it rests while awake; power-down counts the hold from HOLD to zero.
  logic awake;
  logic [COUNT_WIDTH-1:0] count;

  // wake-up: bias first, pump clock after the settle count
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      awake <= 1'b0;
      clk_en <= 1'b0;
      ready <= 1'b0;
    end else if (enable_pipe[1]) begin
      awake <= 1'b1;
      if (awake && count == HOLD) clk_en <= 1'b1;
      if (clk_en && above_pipe[1]) ready <= 1'b1;
    end

  // settle count while awake, then the divider hold after power-down; reset presets the hold, so
  // it runs once reset is released
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      count <= HOLD;
      busy <= 1'b1;
    end else if (enable_pipe[1]) begin
      busy <= 1'b1;
      if (!awake) count <= SETTLE_START;
      else if (count != HOLD) count <= count - 1'b1;
    end else if (count != '0) begin
      count <= (count > HOLD ? HOLD : count) - 1'b1;
    end else begin
      busy <= 1'b0;
    end

  assign dis_on = ~awake;
  assign comp_en = awake;
  assign div_en = awake | busy;

endmodule
