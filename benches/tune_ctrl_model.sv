//------------------------------------------------------------------------------
// tune_ctrl_model.sv  behavioural model of the enable sequence
//------------------------------------------------------------------------------
module tune_ctrl_model (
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

  localparam int SYNC_EDGES    = 2;
  localparam int FRESH_CYCLES  = 16;
  localparam int WINDOW_CYCLES = 16;

  //---------------------------------------------------------------- state
  // The hold capacitors carry samples once the loop has run, and an unknown charge
  // at power-up. A clock edge with EN low clears them. A release that finds them
  // charged, after a clock loss or at power-up, waits for fresh samples.
  int  edges_since_release = 0;
  int  edges_since_tune    = 0;
  bit  samples_held        = 1'b1;

  // still as taken by the last edges, the newest in bit 0
  bit [SYNC_EDGES-1:0] still_taken = '0;

  // Edges are numbered from the one that raises tune. Window w holds the still
  // samples of edges 16 (w - 1) + 1 to 16 w, and the logic sees a sample two edges
  // after it is taken. last_low is the newest sample seen low.
  int  last_low = 0;

  initial begin
    run   = 1'b0;
    fast  = 1'b1;
    ready = 1'b0;
    chop  = 1'b0;
    tune  = 1'b0;
    look  = 1'b0;
  end

  function automatic bit cleared();
    return !(en === 1'b1 && clk_ok === 1'b1);
  endfunction

  // true once window w has been seen whole and no sample since its start was low
  function automatic bit clean_since(int window);
    return window >= 1 && last_low < WINDOW_CYCLES * (window - 1) + 1;
  endfunction

  //---------------------------------------------------------------- asynchronous clear
  // run stops at once when the clock is lost, and otherwise at the next falling
  // edge, so no phase is cut short
  always @(en, clk_ok) begin
    if (cleared()) begin
      edges_since_release = 0;
      edges_since_tune    = 0;
      last_low            = 0;
      still_taken         = '0;
      fast  = 1'b1;
      ready = 1'b0;
      chop  = 1'b0;
      tune  = 1'b0;
      look  = 1'b0;
      if (clk_ok !== 1'b1) run = 1'b0;
    end
    if (clk_ok !== 1'b1) samples_held = 1'b1;
  end

  //---------------------------------------------------------------- rising edge
  always @(posedge clk) begin
    if (en !== 1'b1 && clk_ok === 1'b1) samples_held = 1'b0;
    if (!cleared()) begin
      edges_since_release++;

      // the synchronised enable is seen from the edge after the second flop
      if (edges_since_release > SYNC_EDGES) begin
        if (tune) begin
          int seen;
          int judged;

          chop = !chop;
          edges_since_tune++;
          seen = edges_since_tune - SYNC_EDGES;
          if (seen >= 1 && !still_taken[SYNC_EDGES - 1]) last_low = seen;

          judged = seen < 0 ? 0 : seen / WINDOW_CYCLES;
          fast   = !clean_since(judged);
          ready  = clean_since(judged);
          look   = edges_since_tune % WINDOW_CYCLES == 0;
        end else if (!samples_held ||
                     edges_since_release - SYNC_EDGES == FRESH_CYCLES) begin
          tune             = 1'b1;
          look             = 1'b1;
          edges_since_tune = 0;
          last_low         = 0;
        end

        samples_held = 1'b1;
      end

      still_taken = {still_taken, still === 1'b1};
    end
  end

  //---------------------------------------------------------------- falling edge
  always @(negedge clk)
    run = !cleared() && edges_since_release >= SYNC_EDGES;

endmodule
