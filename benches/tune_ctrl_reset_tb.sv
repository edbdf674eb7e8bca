//------------------------------------------------------------------------------
// tune_ctrl_reset_tb.sv  unknown outputs after reset from an all-x start
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tune_ctrl_reset_tb;

  localparam int RUN_CYCLES = 120;

  logic clk;
  logic en;
  logic clk_ok;
  logic still;
  logic clock_on = 1'b0;

  logic [5:0] outputs;

  string names [6] = '{"tune", "chop", "ready", "fast", "run", "look"};

  tune_ctrl dut (
    .clk    (clk),
    .en     (en),
    .clk_ok (clk_ok),
    .still  (still),
    .run    (outputs[4]),
    .fast   (outputs[3]),
    .ready  (outputs[2]),
    .chop   (outputs[1]),
    .tune   (outputs[0]),
    .look   (outputs[5])
  );

  //---------------------------------------------------------------- 20 MHz clock
  initial begin
    clk = 1'bx;
    #1 clk = 1'b0;
    #24;
    forever begin
      if (clock_on || clk) clk = !clk;
      #25;
    end
  end

  //---------------------------------------------------------------- unknown outputs
  // Sampling starts 5 ns after the reset is applied, which covers the unit delays
  // of the gate netlist, and goes on through the release and the start-up. With
  // clk_ok high, EN low clears run on the next falling edge of clk, not at once,
  // so that case is sampled from 5 ns after that edge.
  string case_name;
  bit    watching = 1'b0;
  int    checks   = 0;
  int    first_unknown [6];
  bit    unknown       [6];

  initial begin
    #5.5;
    forever begin
      if (watching)
        for (int i = 0; i < 6; i++) begin
          checks++;
          if ($isunknown(outputs[i]) && !unknown[i]) begin
            unknown[i]       = 1'b1;
            first_unknown[i] = $time;
          end
        end
      #1;
    end
  end

  //---------------------------------------------------------------- cases
  task automatic cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic start_clock_then_ok();
    clock_on = 1'b1;
    cycles(3);
    #7 clk_ok = 1'b1;
  endtask

  int failures = 0;

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case given");

    #1 still = 1'b1;
    if (case_name == "power_up_clock_held") begin
      en     = 1'b1;
      clk_ok = 1'b0;
      #4 watching = 1'b1;
      #500 start_clock_then_ok();
    end else if (case_name == "power_up_clock_running") begin
      en       = 1'b1;
      clk_ok   = 1'b0;
      clock_on = 1'b1;
      #4 watching = 1'b1;
      cycles(10);
      #7 clk_ok = 1'b1;
    end else if (case_name == "power_up_en_low") begin
      en     = 1'b0;
      clk_ok = 1'b0;
      #4 watching = 1'b1;
      #500 start_clock_then_ok();
      cycles(10);
      #11 en = 1'b1;
    end else if (case_name == "en_low") begin
      en       = 1'b0;
      clk_ok   = 1'b1;
      clock_on = 1'b1;
      @(negedge clk);
      #5 watching = 1'b1;
      cycles(10);
      #11 en = 1'b1;
    end else begin
      $fatal(1, "unknown case %s", case_name);
    end
    cycles(RUN_CYCLES);

    for (int i = 0; i < 6; i++)
      if (unknown[i]) begin
        failures++;
        $display("unknown at %0d ns in %s: %s", first_unknown[i], case_name, names[i]);
      end

    $display("case %s: %0d checks, %0d failures", case_name, checks, failures);
    $display("end of run");
    $finish;
  end

endmodule
