//------------------------------------------------------------------------------
// tune_ctrl.sv  enable sequencing for the tuning loop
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

  localparam int FAST_CYCLES   = 48;
  localparam int READY_CYCLES  = 64;
  localparam int FRESH_CYCLES  = 16;
  localparam int WINDOW_CYCLES = 32;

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
  logic [6:0] count;
  logic       tune_start;

  always_ff @(posedge clk or negedge clk_ok)
    if (!clk_ok)      warm <= 1'b1;
    else if (!en)     warm <= 1'b0;
    else if (enabled) warm <= 1'b1;

  assign tune_start = enabled && !tune && (!warm || count == 7'(FRESH_CYCLES - 1));

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)        tune <= 1'b0;
    else if (tune_start) tune <= 1'b1;

  //---------------------------------------------------------------- still synchroniser
  // still comes straight from the lock detector's comparators
  logic [1:0] still_sync;
  logic       settled;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) still_sync <= 2'b00;
    else          still_sync <= {still_sync[0], still};

  assign settled = still_sync[1];

  //---------------------------------------------------------------- start-up count and lock windows
  // fast and READY are counted from the cycle the amplifier starts to integrate, so a
  // restart that waits for fresh samples also waits longer for READY
  logic [6:0] count_next;
  logic       window_end;

  // After 127 the count goes back to 64, not 0, so the windows keep their length
  // and every later window end is still a READY check.
  assign count_next = (count == 7'h7f) ? 7'(READY_CYCLES) : count + 7'd1;
  assign window_end = count_next % 7'(WINDOW_CYCLES) == '0;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      count <= '0;
      fast  <= 1'b1;
      ready <= 1'b0;
      look  <= 1'b0;
    end else if (enabled && !tune) begin
      // the edge that raises tune leaves the count at zero and opens the first window
      if (tune_start) count <= '0;
      else            count <= count + 7'd1;
      look <= tune_start;
    end else if (tune && !ready) begin
      count <= count_next;
      look  <= 1'b0;
      if (count == 7'(FAST_CYCLES - 1)) fast <= 1'b0;
      if (window_end) begin
        if (count_next >= 7'(READY_CYCLES) && settled) ready <= 1'b1;
        else                                           look  <= 1'b1;
      end
    end

  //---------------------------------------------------------------- replica chopper
  // chop swaps the replica's inputs and outputs once a clock period, on the
  // rising edge, as phase 2 ends; each state spans one p1 and one p2
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) chop <= 1'b0;
    else          chop <= enabled & ~chop;

endmodule
