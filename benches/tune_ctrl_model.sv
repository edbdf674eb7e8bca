//------------------------------------------------------------------------------
// tune_ctrl_model.sv  behavioural model of the enable sequence
//------------------------------------------------------------------------------
module tune_ctrl_model (
  input  logic clk,
  input  logic en,
  input  logic clk_ok,
  output logic run,
  output logic fast,
  output logic ready,
  output logic chop,
  output logic tune
);

  localparam int SYNC_EDGES   = 2;
  localparam int FRESH_CYCLES = 16;
  localparam int FAST_CYCLES  = 48;
  localparam int READY_CYCLES = 64;

  //---------------------------------------------------------------- state
  // The hold capacitors carry samples once the loop has run, and an unknown charge
  // at power-up. A clock edge with EN low clears them. A release that finds them
  // charged, after a clock loss or at power-up, waits for fresh samples.
  int  edges_since_release = 0;
  int  cycles_since_tune   = 0;
  bit  samples_held        = 1'b1;

  initial begin
    run   = 1'b0;
    fast  = 1'b1;
    ready = 1'b0;
    chop  = 1'b0;
    tune  = 1'b0;
  end

  function automatic bit cleared();
    return !(en === 1'b1 && clk_ok === 1'b1);
  endfunction

  //---------------------------------------------------------------- asynchronous clear
  // run stops at once when the clock is lost, and otherwise at the next falling
  // edge, so no phase is cut short
  always @(en, clk_ok) begin
    if (cleared()) begin
      edges_since_release = 0;
      cycles_since_tune   = 0;
      fast  = 1'b1;
      ready = 1'b0;
      chop  = 1'b0;
      tune  = 1'b0;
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
        chop = !chop;

        if (tune) begin
          cycles_since_tune++;
          if (cycles_since_tune == FAST_CYCLES)  fast  = 1'b0;
          if (cycles_since_tune == READY_CYCLES) ready = 1'b1;
        end else if (!samples_held ||
                     edges_since_release - SYNC_EDGES == FRESH_CYCLES) begin
          tune = 1'b1;
        end

        samples_held = 1'b1;
      end
    end
  end

  //---------------------------------------------------------------- falling edge
  always @(negedge clk)
    run = !cleared() && edges_since_release >= SYNC_EDGES;

endmodule
