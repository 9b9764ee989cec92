// Self-checking testbench of rail_ctrl against its cycle model.
`timescale 1ns / 1ps

module rail_ctrl_tb;

  localparam int unsigned START_CYCLES = 501;
  localparam real FAST_PERIOD = 20.0;        // 50 MHz
  localparam real SLOW_PERIOD = 1000.0;      // 1 MHz
  localparam real READY_MIN_NS = 10020.0;    // 10 us plus one cycle at 50 MHz
  localparam int  RANDOM_CYCLES = 40000;
  localparam int  SEED = 20261225;

  logic       clk = 1'b0;
  logic       clk_run = 1'b0;
  real        period = FAST_PERIOD;
  logic       rst_n = 1'b1;
  logic       en_req = 1'b0;
  logic [4:0] trim_d = 5'd0;
  logic       trim_we = 1'b0;
  logic       trim_lock = 1'b0;

  logic       ldo_en, ready;
  logic [4:0] trim_q;
  logic       ldo_en_model, ready_model, request_model;
  logic [4:0] trim_q_model;

  int failures = 0;
  int checks = 0;
  int seed = SEED;
  bit x_check = 1'b0;

  rail_ctrl dut (
    .clk, .rst_n, .en_req, .trim_d, .trim_we, .trim_lock, .ldo_en, .trim_q, .ready
  );

  rail_ctrl_model #(.START_CYCLES(START_CYCLES)) model (
    .clk, .rst_n, .en_req, .trim_d, .trim_we, .trim_lock,
    .ldo_en(ldo_en_model), .trim_q(trim_q_model), .ready(ready_model), .request(request_model)
  );

  always begin
    wait (clk_run);
    #(period / 2) clk = ~clk;
  end

  // CHECKS
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 40) $display("FAIL %t: %s", $realtime, what);
    end
  endtask

  task automatic expect_reset_state(input string when);
    check(ldo_en === 1'b0 && ready === 1'b0 && trim_q === 5'd16,
          $sformatf("%s: ldo_en %b ready %b trim_q %0d, not the reset state", when, ldo_en, ready, trim_q));
  endtask

  // Model comparison and the ready-implies-ldo_en rule, mid-cycle.
  always @(negedge clk) begin
    check({ldo_en, ready, trim_q} === {ldo_en_model, ready_model, trim_q_model},
          $sformatf("ldo_en %b ready %b trim_q %0d, model %b %b %0d",
                    ldo_en, ready, trim_q, ldo_en_model, ready_model, trim_q_model));
    check(!(ready === 1'b1 && ldo_en !== 1'b1), "ready high while ldo_en is low");
  end

  // No unknown output once reset has been asserted. Icarus gives $isunknown of a concatenation
  // as 1 whatever its bits: check one vector.
  logic [6:0] outputs;
  assign outputs = {ldo_en, ready, trim_q};
  always #1 if (x_check) check(!$isunknown(outputs),
                               $sformatf("unknown output: ldo_en %b ready %b trim_q %b", ldo_en, ready, trim_q));

  // Outputs move only on a clock edge or on reset assertion.
  realtime last_edge = -1.0;
  realtime last_reset = -1.0;
  always @(posedge clk) last_edge = $realtime;
  always @(negedge rst_n) last_reset = $realtime;
  always @(ldo_en, ready, trim_q)
    if (x_check) check($realtime == last_edge || $realtime == last_reset,
                       $sformatf("output changed between clock edges: ldo_en %b ready %b trim_q %0d",
                                 ldo_en, ready, trim_q));

  // ready rises only a full count after the synchronised request and after ldo_en.
  realtime request_rise = 0.0;
  realtime ldo_en_rise = 0.0;
  realtime ready_rise = 0.0;
  realtime ready_fall = 0.0;
  realtime ldo_en_fall = 0.0;
  always @(posedge request_model) request_rise = $realtime;
  always @(posedge ldo_en) ldo_en_rise = $realtime;
  always @(negedge ldo_en) ldo_en_fall = $realtime;
  always @(negedge ready) ready_fall = $realtime;
  always @(posedge ready) begin
    ready_rise = $realtime;
    if (x_check) begin
      check(ldo_en === 1'b1, "ready rose while ldo_en is low");
      check(ready_rise - request_rise >= START_CYCLES * period - 0.001,
            $sformatf("ready %.3f us after the synchronised request, fewer than %0d cycles",
                      (ready_rise - request_rise) / 1000.0, START_CYCLES));
      check(ready_rise - ldo_en_rise >= (START_CYCLES - 1) * period - 0.001,
            $sformatf("ready %.3f us after ldo_en", (ready_rise - ldo_en_rise) / 1000.0));
    end
  end

  // STIMULUS HELPERS
  // Inputs change off the rising edge: at a share of the period after it.
  task automatic after_edge(input real share);
    @(posedge clk);
    #(share * period);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic reset_pulse(input real width);
    rst_n = 1'b0;
    #1;
    expect_reset_state("in reset");
    #(width - 1);
    rst_n = 1'b1;
  endtask

  // SEQUENCES
  task automatic reset_test;
    // Reset without a clock, with every input active.
    en_req = 1'b1; trim_we = 1'b1; trim_d = 5'd3; trim_lock = 1'b0;
    #1 rst_n = 1'b0;
    #1 x_check = 1'b1;
    #50 expect_reset_state("reset, no clock");

    // The clock starts in reset: nothing moves.
    clk_run = 1'b1;
    repeat (20) begin
      @(negedge clk);
      expect_reset_state("reset, clock running");
    end

    // Release off the edge; trim_d is written in the first cycle.
    trim_we = 1'b0; en_req = 1'b0;
    after_edge(0.5);
    rst_n = 1'b1;
    cycles(4);
    expect_reset_state("after reset");
  endtask

  task automatic enable_test(input bit measure_fast);
    realtime request_edge;
    after_edge(0.3);
    en_req = 1'b1;
    request_edge = $realtime;
    wait (ready === 1'b1);
    #1;
    if (measure_fast) begin
      check(ready_rise - request_rise >= READY_MIN_NS - 0.001,
            $sformatf("ready %.3f us after the synchronised request at 50 MHz, below 10.02 us",
                      (ready_rise - request_rise) / 1000.0));
      $display("ready_delay_us = %.3f", (ready_rise - request_rise) / 1000.0);
      $display("request_to_ready_us = %.3f", (ready_rise - request_edge) / 1000.0);
    end else begin
      check(ready_rise - request_rise >= READY_MIN_NS - 0.001,
            $sformatf("ready %.3f us after the synchronised request at 1 MHz",
                      (ready_rise - request_rise) / 1000.0));
    end
    cycles(50);
    check(ready === 1'b1 && ldo_en === 1'b1, "ready and ldo_en held while enabled");

    after_edge(0.6);
    en_req = 1'b0;
    wait (ldo_en === 1'b0);
    #1;
    check(ldo_en_fall - ready_fall > 0.999 * period && ldo_en_fall - ready_fall < 1.001 * period,
          $sformatf("ready fell %.1f ns before ldo_en, not one cycle", ldo_en_fall - ready_fall));
    cycles(10);
  endtask

  task automatic runt_test;
    int ready_seen = 0;
    int ldo_en_cycles = 0;

    // A runt between edges is never seen.
    after_edge(0.3);
    en_req = 1'b1;
    #(0.15 * period) en_req = 1'b0;
    cycles(5);
    check(ldo_en === 1'b0 && ready === 1'b0, "a runt between edges reached the outputs");

    // A runt across an edge gives one cycle of ldo_en and no ready.
    after_edge(0.9);
    en_req = 1'b1;
    #(0.2 * period) en_req = 1'b0;
    repeat (START_CYCLES + 50) begin
      @(negedge clk);
      if (ready !== 1'b0) ready_seen++;
      if (ldo_en === 1'b1) ldo_en_cycles++;
    end
    check(ready_seen == 0, $sformatf("a runt raised ready for %0d cycles", ready_seen));
    check(ldo_en_cycles == 1, $sformatf("a runt across an edge gave %0d cycles of ldo_en, not 1", ldo_en_cycles));

    // Runts on a held request: a short low between edges changes nothing.
    after_edge(0.3);
    en_req = 1'b1;
    wait (ready === 1'b1);
    cycles(3);
    after_edge(0.3);
    en_req = 1'b0;
    #(0.15 * period) en_req = 1'b1;
    cycles(5);
    check(ready === 1'b1 && ldo_en === 1'b1, "a low runt between edges dropped ready");

    // A low runt across an edge drops ready, then ldo_en, and restarts the count.
    after_edge(0.9);
    en_req = 1'b0;
    #(0.2 * period) en_req = 1'b1;
    cycles(5);
    check(ready === 1'b0, "a low runt across an edge left ready high");
    wait (ready === 1'b1);
    after_edge(0.5);
    en_req = 1'b0;
    cycles(10);
  endtask

  task automatic trim_test;
    after_edge(0.4);
    trim_d = 5'd7; trim_we = 1'b1;
    after_edge(0.4);
    trim_we = 1'b0; trim_d = 5'd25;
    cycles(2);
    check(trim_q === 5'd7, $sformatf("trim_q %0d after writing 7", trim_q));

    // Lock and write in one cycle: the lock wins.
    after_edge(0.4);
    trim_d = 5'd30; trim_we = 1'b1; trim_lock = 1'b1;
    after_edge(0.4);
    trim_lock = 1'b0;
    cycles(2);
    check(trim_q === 5'd7, $sformatf("trim_q %0d: written in the cycle of the lock", trim_q));

    // Sticky after trim_lock falls.
    trim_d = 5'd1;
    cycles(5);
    check(trim_q === 5'd7, $sformatf("trim_q %0d: written after the lock", trim_q));
    after_edge(0.4);
    trim_we = 1'b0;

    // Reset clears the lock and the code, also with the request up.
    en_req = 1'b1;
    wait (ready === 1'b1);
    after_edge(0.3);
    reset_pulse(0.4 * period);
    cycles(1);
    check(ldo_en === 1'b0 && trim_q === 5'd16, "reset in operation");
    after_edge(0.4);
    trim_d = 5'd2; trim_we = 1'b1;
    after_edge(0.4);
    trim_we = 1'b0;
    cycles(2);
    check(trim_q === 5'd2, $sformatf("trim_q %0d after reset and a write of 2", trim_q));
    after_edge(0.4);
    en_req = 1'b0;
    cycles(10);
  endtask

  // Random inputs, held long enough for ready to rise; runts and resets now and then. The
  // 0.0003-period offsets keep every change off a clock edge, where the order is undefined.
  function automatic int unsigned draw(input int unsigned range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic random_test;
    int unsigned pick;
    for (int k = 0; k < RANDOM_CYCLES; k++) begin
      after_edge(0.0503 + 0.0009 * draw(1000));
      pick = draw(10000);
      if (pick < 15) en_req = ~en_req;
      else if (pick < 40) begin
        en_req = ~en_req;
        #((0.0203 + 0.005 * draw(100)) * period) en_req = ~en_req;
      end else if (pick < 42) reset_pulse((0.1003 + 0.005 * draw(100)) * period);
      pick = draw(1000);
      trim_we = pick < 100;
      trim_d = draw(32);
      trim_lock = pick == 999;
    end
    trim_we = 1'b0; trim_lock = 1'b0; en_req = 1'b0;
    cycles(10);
  endtask

  // RUN
  initial begin
    $timeformat(-9, 3, " ns", 12);
    reset_test();
    enable_test(1'b1);
    runt_test();
    trim_test();
    random_test();

    // The count is in cycles: at 1 MHz ready comes later still.
    period = SLOW_PERIOD;
    cycles(2);
    enable_test(1'b0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #10ms;
    $fatal(1, "the bench did not finish in 10 ms of simulated time");
  end

endmodule
