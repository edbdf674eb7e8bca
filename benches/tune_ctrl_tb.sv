//------------------------------------------------------------------------------
// tune_ctrl_tb.sv  tune_ctrl against its model, cycle by cycle
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tune_ctrl_tb;

  localparam int  SEED          = 20250101;
  localparam int  GLITCHES      = 60;
  localparam int  REPORT_LIMIT  = 40;
  localparam real SAMPLE_NS     = 5.0;

  logic clk;
  logic en;
  logic clk_ok;
  logic clock_on = 1'b0;

  logic [4:0] dut_out;
  logic [4:0] model_out;

  string names [5] = '{"tune", "chop", "ready", "fast", "run"};

  //---------------------------------------------------------------- design and model
  tune_ctrl dut (
    .clk    (clk),
    .en     (en),
    .clk_ok (clk_ok),
    .run    (dut_out[4]),
    .fast   (dut_out[3]),
    .ready  (dut_out[2]),
    .chop   (dut_out[1]),
    .tune   (dut_out[0])
  );

  tune_ctrl_model model (
    .clk    (clk),
    .en     (en),
    .clk_ok (clk_ok),
    .run    (model_out[4]),
    .fast   (model_out[3]),
    .ready  (model_out[2]),
    .chop   (model_out[1]),
    .tune   (model_out[0])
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

  //---------------------------------------------------------------- comparison
  // Samples sit 2.5 ns off the 5 ns grid of the stimulus, never on an edge.
  initial begin
    #2.5;
    forever begin
      for (int i = 0; i < 5; i++) begin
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

  //---------------------------------------------------------------- stimulus helpers
  task automatic begin_case(string name);
    case_name     = name;
    case_checks   = 0;
    case_failures = 0;
  endtask

  // every case runs past READY, so a model that never gets there fails the case
  task automatic end_case();
    checks++;
    case_checks++;
    if (model_out[2] !== 1'b1) fail("the model's READY is low at the end of the case");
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

  //---------------------------------------------------------------- cases
  int seed = SEED;

  initial begin
    #1;
    en     = 1'b1;
    clk_ok = 1'b0;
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

    $display("total: %0d checks, %0d failures", checks, failures);
    $display("end of run");
    $finish;
  end

endmodule
