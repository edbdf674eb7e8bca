//------------------------------------------------------------------------------
// tune_ctrl_tb.sv  tune_ctrl against its model, cycle by cycle
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tune_ctrl_tb;

  localparam int  SEED           = 20250101;
  localparam int  GLITCHES       = 60;
  localparam int  STILL_RESTARTS = 8;
  localparam int  STILL_CHANGES  = 30;
  localparam int  REPORT_LIMIT   = 40;
  localparam real SAMPLE_NS      = 5.0;

  localparam int  WINDOW_CYCLES  = 16;
  localparam int  SYNC_EDGES     = 2;
  localparam int  LOCK_EDGE      = WINDOW_CYCLES + SYNC_EDGES;
  localparam int  READY_EDGE     = LOCK_EDGE;

  // end_case values of ready_at besides an edge count
  localparam int  NO_READY       = -1;
  localparam int  ANY_WINDOW     = 0;

  logic clk;
  logic en;
  logic clk_ok;
  logic still;
  logic clock_on = 1'b0;

  logic [5:0] dut_out;
  logic [5:0] model_out;

  string names [6] = '{"tune", "chop", "ready", "fast", "run", "look"};

  //---------------------------------------------------------------- design and model
  tune_ctrl dut (
    .clk    (clk),
    .en     (en),
    .clk_ok (clk_ok),
    .still  (still),
    .run    (dut_out[4]),
    .fast   (dut_out[3]),
    .ready  (dut_out[2]),
    .chop   (dut_out[1]),
    .tune   (dut_out[0]),
    .look   (dut_out[5])
  );

  tune_ctrl_model model (
    .clk    (clk),
    .en     (en),
    .clk_ok (clk_ok),
    .still  (still),
    .run    (model_out[4]),
    .fast   (model_out[3]),
    .ready  (model_out[2]),
    .chop   (model_out[1]),
    .tune   (model_out[0]),
    .look   (model_out[5])
  );

  //---------------------------------------------------------------- 20 MHz clock
  // Edges fall on multiples of 25 ns, rising edges on odd ones. A stop lets the
  // clock finish its high phase, so a lost clock is held low.
  initial begin
    clk = 1'bx;
    #1 clk = 1'b0;
    #24;
    forever begin
      if (clock_on || clk) clk = !clk;
      #25;
    end
  end

  //---------------------------------------------------------------- counters
  string case_name     = "start";
  int    checks        = 0;
  int    failures      = 0;
  int    case_checks   = 0;
  int    case_failures = 0;
  int    reported      = 0;

  function automatic void fail(string text);
    failures++;
    case_failures++;
    if (reported < REPORT_LIMIT) $display("mismatch at %0.1f ns in %s: %s", $realtime, case_name, text);
    reported++;
  endfunction

  function automatic void expect_true(bit condition, string text);
    checks++;
    case_checks++;
    if (!condition) fail(text);
  endfunction

  //---------------------------------------------------------------- comparison
  // Samples sit 2.5 ns off the 5 ns grid of the stimulus, never on an edge.
  initial begin
    #2.5;
    forever begin
      for (int i = 0; i < 6; i++) begin
        checks++;
        case_checks++;
        if (dut_out[i] !== model_out[i])
          fail($sformatf("%s is %b, model %b", names[i], dut_out[i], model_out[i]));
      end
      #(SAMPLE_NS);
    end
  end

  //---------------------------------------------------------------- runt phases
  // clock_gen gates clk with run, so a change of run while clk is high cuts a phase
  bit watch_run = 1'b0;

  always @(dut_out[4])
    if (watch_run) begin
      checks++;
      case_checks++;
      if (clk !== 1'b0) fail($sformatf("run went to %b while clk is high", dut_out[4]));
    end

  //---------------------------------------------------------------- window sequence
  // The model itself is held to the sequence 1 ns after every rising edge. Edges
  // are counted from the one that raises tune. still is recorded as the edge takes
  // it, and the logic sees each sample two edges later. The lock flag (fast low)
  // and READY rise together, only on the edge that judges a window, and need every
  // sample of the last window high.
  int tune_edges = -1;
  int ready_edge = -1;
  bit ready_seen = 1'b0;
  bit fast_before;
  bit ready_before;
  bit still_at [$];

  function automatic bit high_from(int first, int last);
    for (int i = first; i <= last; i++)
      if (i < 1 || i >= still_at.size() || !still_at[i]) return 1'b0;
    return 1'b1;
  endfunction

  always @(posedge clk) begin
    bit still_now;

    still_now    = still === 1'b1;
    fast_before  = model_out[3];
    ready_before = model_out[2];
    #1;
    if (model_out[0] !== 1'b1) begin
      tune_edges = -1;
      ready_seen = 1'b0;
      still_at.delete();
      expect_true(model_out[5] === 1'b0, "the model's look is high while tune is low");
      expect_true(model_out[2] === 1'b0, "the model's READY is high while tune is low");
      expect_true(model_out[3] === 1'b1, "the model's fast is low while tune is low");
    end else begin
      int seen;
      bit judge;

      tune_edges++;
      still_at.push_back(still_now);
      seen  = tune_edges - SYNC_EDGES;
      judge = seen > 0 && seen % WINDOW_CYCLES == 0;

      if (model_out[2] === 1'b1 && !ready_seen) begin
        ready_seen = 1'b1;
        ready_edge = tune_edges;
      end

      expect_true(model_out[5] === (tune_edges % WINDOW_CYCLES == 0),
                  $sformatf("the model's look is %b at edge %0d after tune", model_out[5], tune_edges));
      if (model_out[3] === 1'b0 && fast_before)
        expect_true(judge && high_from(seen - WINDOW_CYCLES + 1, seen),
                    $sformatf("the model's lock flag rose at edge %0d after tune", tune_edges));
      if (model_out[2] === 1'b1 && !ready_before)
        expect_true(judge && high_from(seen - WINDOW_CYCLES + 1, seen),
                    $sformatf("the model's READY rose at edge %0d after tune", tune_edges));
      if (model_out[3] === 1'b0 && seen >= 1)
        expect_true(still_at[seen],
                    $sformatf("the model's lock flag is high at edge %0d after tune with still seen low", tune_edges));
      expect_true(!(model_out[2] === 1'b1 && model_out[3] !== 1'b0),
                  $sformatf("the model's READY is high without the lock flag at edge %0d", tune_edges));
    end
  end

  //---------------------------------------------------------------- stimulus helpers
  task automatic begin_case(string name);
    case_name     = name;
    case_checks   = 0;
    case_failures = 0;
  endtask

  // Every case runs past the point where READY must have risen, at ready_at edges
  // after tune unless ANY_WINDOW is given, or must still be low (NO_READY).
  task automatic end_case(int ready_at = READY_EDGE);
    if (ready_at == NO_READY) begin
      expect_true(model_out[2] === 1'b0, "the model's READY is high at the end of the case");
    end else begin
      expect_true(model_out[2] === 1'b1, "the model's READY is low at the end of the case");
      if (ready_at != ANY_WINDOW)
        expect_true(ready_edge == ready_at,
                    $sformatf("the model's READY rose at edge %0d after tune, not %0d", ready_edge, ready_at));
    end
    $display("case %s: %0d checks, %0d failures", case_name, case_checks, case_failures);
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  // offset in ns after a rising edge; the high phase is 0 to 25 ns
  task automatic after_edge(int offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic stop_clock();
    @(negedge clk);
    #3 clock_on = 1'b0;
  endtask

  // the missing-clock detector falls about 120 ns after the last edge and
  // rises within the first edges of a returning clock
  task automatic lose_clock(int held_ns);
    stop_clock();
    #150 clk_ok = 1'b0;
    #(held_ns) clock_on = 1'b1;
    cycles(2);
    #7 clk_ok = 1'b1;
  endtask

  //---------------------------------------------------------------- random glitches
  // Both ends of a glitch keep 3 ns from every clock edge, because the RTL has no
  // metastable state and a tie with an edge would only test the simulator's order.
  function automatic bit near_edge(int offset);
    int phase = offset % 25;
    return phase < 3 || phase > 22;
  endfunction

  task automatic en_glitch(int offset, int width);
    after_edge(offset);
    en = 1'b0;
    #(width) en = 1'b1;
  endtask

  //---------------------------------------------------------------- lock windows
  // Stimulus edges are counted from the edge that raises the model's tune, which
  // wait_for_tune returns 1 ns after.
  int stimulus_edge = 0;

  task automatic wait_for_tune();
    int waited = 0;
    do begin
      @(posedge clk);
      #1 waited++;
    end while (model_out[0] !== 1'b1 && waited < 100);
    expect_true(model_out[0] === 1'b1, "the model's tune did not rise");
    stimulus_edge = 0;
  endtask

  task automatic after_tune(int tune_edge);
    cycles(tune_edge - stimulus_edge);
    stimulus_edge = tune_edge;
  endtask

  task automatic set_still(int tune_edge, bit value);
    after_tune(tune_edge);
    #10 still = value;
  endtask

  task automatic restart(bit still_value);
    after_edge(12);
    en    = 1'b0;
    still = still_value;
    cycles(4);
    #9 en = 1'b1;
    wait_for_tune();
  endtask

  //---------------------------------------------------------------- cases
  int seed = SEED;

  initial begin
    #1;
    en     = 1'b1;
    clk_ok = 1'b0;
    still  = 1'b1;
    #1 watch_run = 1'b1;

    begin_case("power_up");
    #300 clock_on = 1'b1;
    cycles(3);
    #7 clk_ok = 1'b1;
    cycles(100);
    end_case();

    begin_case("en_raised_later");
    after_edge(9);
    en = 1'b0;
    stop_clock();
    #200 clk_ok = 1'b0;
    #500 clock_on = 1'b1;
    cycles(3);
    #7 clk_ok = 1'b1;
    cycles(20);
    #31 en = 1'b1;
    cycles(100);
    end_case();

    begin_case("restart_low_phase");
    after_edge(37);
    en = 1'b0;
    cycles(10);
    #33 en = 1'b1;
    cycles(100);
    end_case();

    begin_case("restart_high_phase");
    after_edge(13);
    en = 1'b0;
    cycles(10);
    #8 en = 1'b1;
    cycles(100);
    end_case();

    begin_case("clock_loss");
    lose_clock(2000);
    cycles(120);
    end_case();

    begin_case("clock_loss_in_fresh_wait");
    lose_clock(400);
    cycles(8);
    lose_clock(400);
    cycles(120);
    end_case();

    begin_case("clock_loss_before_start");
    after_edge(40);
    en = 1'b0;
    cycles(5);
    #36 en = 1'b1;
    cycles(1);
    lose_clock(600);
    cycles(100);
    end_case();

    begin_case("en_glitches");
    for (int i = 0; i < GLITCHES; i++) begin
      int offset;
      int width;
      do begin
        offset = 1 + $unsigned($random(seed)) % 49;
        width  = 1 + $unsigned($random(seed)) % 45;
      end while (near_edge(offset) || near_edge(offset + width));
      en_glitch(offset, width);
      cycles(1 + $unsigned($random(seed)) % 90);
    end
    cycles(100);
    end_case();

    begin_case("steady");
    cycles(300);
    end_case();

    // still rises inside window 10, so window 11 is the first clean one
    begin_case("still_late");
    restart(1'b0);
    set_still(150, 1'b1);
    cycles(60);
    end_case(178);

    // window 7 starts with the sample of edge 97
    begin_case("still_in_time");
    restart(1'b0);
    set_still(96, 1'b1);
    cycles(50);
    end_case(114);

    begin_case("still_one_edge_late");
    restart(1'b0);
    set_still(97, 1'b1);
    cycles(60);
    end_case(130);

    // the lock flag and READY rise at edge 18 and fall at 23; a pulse inside a high
    // phase meets no edge; they rise again at 50, fall at 73 and rise at 98
    begin_case("still_toggling");
    restart(1'b1);
    set_still(20, 1'b0);
    set_still(21, 1'b1);
    after_tune(40);
    #15 still = 1'b0;
    #10 still = 1'b1;
    set_still(70, 1'b0);
    set_still(71, 1'b1);
    cycles(50);
    end_case(18);

    begin_case("still_low");
    restart(1'b0);
    cycles(400);
    end_case(NO_READY);

    // still falls after READY and stays low
    begin_case("still_lost");
    restart(1'b1);
    set_still(60, 1'b0);
    cycles(100);
    end_case(NO_READY);

    begin_case("still_random");
    for (int attempt = 0; attempt < STILL_RESTARTS; attempt++) begin
      restart(1'b0);
      for (int i = 0; i < STILL_CHANGES; i++) begin
        int offset;
        do offset = 1 + $unsigned($random(seed)) % 49;
        while (near_edge(offset));
        after_edge(offset);
        still = $unsigned($random(seed)) % 4 != 0;
        cycles($unsigned($random(seed)) % 12);
      end
    end
    after_edge(10);
    still = 1'b1;
    cycles(80);
    end_case(ANY_WINDOW);

    // EN falls while look is high, then READY comes 18 edges after the next tune
    begin_case("clear_in_look");
    restart(1'b1);
    after_tune(32);
    #10 en = 1'b0;
    cycles(3);
    #9 en = 1'b1;
    cycles(60);
    end_case(READY_EDGE);

    // the windows start again after the fresh samples
    begin_case("clock_loss_in_window");
    restart(1'b0);
    after_tune(70);
    lose_clock(600);
    wait_for_tune();
    set_still(70, 1'b1);
    cycles(60);
    end_case(98);

    $display("total: %0d checks, %0d failures", checks, failures);
    $display("end of run");
    $finish;
  end

endmodule
