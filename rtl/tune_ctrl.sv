//------------------------------------------------------------------------------
// tune_ctrl.sv  enable sequencing for the tuning loop
//------------------------------------------------------------------------------
module tune_ctrl (
  input  logic clk,
  input  logic en,
  input  logic clk_ok,
  output logic run,
  output logic fast,
  output logic ready,
  output logic chop,
  output logic tune
);

  localparam int FAST_CYCLES  = 48;
  localparam int READY_CYCLES = 64;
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
  logic [6:0] count;

  always_ff @(posedge clk or negedge clk_ok)
    if (!clk_ok)      warm <= 1'b1;
    else if (!en)     warm <= 1'b0;
    else if (enabled) warm <= 1'b1;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) tune <= 1'b0;
    else if (enabled && (!warm || count == 7'(FRESH_CYCLES - 1))) tune <= 1'b1;

  //---------------------------------------------------------------- start-up count
  // fast and READY are counted from the cycle the amplifier starts to integrate, so a
  // restart that waits for fresh samples also waits longer for READY
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      count <= '0;
      fast  <= 1'b1;
      ready <= 1'b0;
    end else if (enabled && !tune) begin
      // the edge that raises tune leaves the count at zero
      if (!warm || count == 7'(FRESH_CYCLES - 1)) count <= '0;
      else                                        count <= count + 7'd1;
    end else if (tune && !ready) begin
      count <= count + 7'd1;
      if (count == 7'(FAST_CYCLES - 1))  fast  <= 1'b0;
      if (count == 7'(READY_CYCLES - 1)) ready <= 1'b1;
    end

  //---------------------------------------------------------------- replica chopper
  // chop swaps the replica's inputs and outputs once a clock period, on the
  // rising edge, as phase 2 ends; each state spans one p1 and one p2
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) chop <= 1'b0;
    else          chop <= enabled & ~chop;

endmodule
