//------------------------------------------------------------------------------
// tune_ctrl.sv  enable sequencing and lock windows for the tuning loop
//------------------------------------------------------------------------------
module tune_ctrl (
  input  logic clk,
  input  logic en,
  input  logic clk_ok,
  input  logic still,
  output logic run,
  output logic fast,
  output logic ready,
  output logic chop,
  output logic tune,
  output logic look
);

  localparam int FRESH_CYCLES = 16;

  //---------------------------------------------------------------- asynchronous clear
  // clk_ok is low from power-up until VDD carries a running clock, and again when the
  // clock stops, so a flop that waits for an edge is still cleared
  logic clear_n;

  assign clear_n = en & clk_ok;

  //---------------------------------------------------------------- synchroniser
  // the clear is asserted at once and released through two flops
  logic [1:0] sync;
  logic       enabled;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) sync <= 2'b00;
    else          sync <= {sync[0], 1'b1};

  assign enabled = sync[1];

  //---------------------------------------------------------------- clock run
  // run moves on the falling edge, while clk is low, so the gated phases start
  // with a whole high time and the last phase 1 ends whole. Only a lost clock
  // clears it at once, because EN can fall in the middle of a phase.
  always_ff @(negedge clk or negedge clk_ok)
    if (!clk_ok) run <= 1'b0;
    else         run <= enabled;

  //---------------------------------------------------------------- tuning amplifier gate
  // After a clock loss the hold capacitors have run away and the first samples are
  // stale, so tune waits FRESH_CYCLES before the amplifier integrates again. warm is
  // set while the clock is missing, which includes power-up, and cleared by a clock
  // edge with EN low, so a start after EN has been low opens the gate at once.
  logic       warm;
  logic [3:0] count;
  logic       tune_start;

  always_ff @(posedge clk or negedge clk_ok)
    if (!clk_ok)      warm <= 1'b1;
    else if (!en)     warm <= 1'b0;
    else if (enabled) warm <= 1'b1;

  assign tune_start = enabled && !tune && (!warm || count == 4'(FRESH_CYCLES - 1));

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)        tune <= 1'b0;
    else if (tune_start) tune <= 1'b1;

  //---------------------------------------------------------------- window count
  // One counter times the fresh wait and then the 16-cycle lock windows. The edge
  // that raises tune leaves it at zero, and look is high for the first cycle of
  // every window, while the detector stores ref.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      count <= '0;
      look  <= 1'b0;
    end else if (enabled) begin
      count <= tune_start ? 4'd0 : count + 4'd1;
      look  <= tune_start || (tune && count == 4'd15);
    end

  //---------------------------------------------------------------- still synchroniser
  logic [1:0] still_sync;
  logic       settled;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) still_sync <= 2'b00;
    else          still_sync <= {still_sync[0], still};

  assign settled = still_sync[1];

  //---------------------------------------------------------------- lock flag and READY
  // settled lags still by two edges, so a window is judged at the end of its second
  // cycle, on still as taken at the edge that raised the next look. clean marks a
  // window in which settled never fell. The lock flag rises after a clean window and
  // falls as soon as settled does. It ends fast and drives READY. A second window
  // before READY put READY up to 2.5 us after the rail had settled.
  logic clean;
  logic lock;
  logic judge;

  assign judge = tune && count == 4'd1;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      clean <= 1'b0;
      lock  <= 1'b0;
    end else if (judge) begin
      clean <= 1'b1;
      lock  <= clean & settled;
    end else if (!settled) begin
      clean <= 1'b0;
      lock  <= 1'b0;
    end

  // the input bias is held on its diode while the loop is not locked
  assign fast  = ~lock;
  assign ready = lock;

  //---------------------------------------------------------------- replica chopper
  // chop swaps the replica's inputs and outputs once a clock period, on the
  // rising edge, as phase 2 ends; each state spans one p1 and one p2. It starts with
  // tune, so the replica stays in one state through the fresh wait after a clock loss.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) chop <= 1'b0;
    else          chop <= tune & ~chop;

endmodule
