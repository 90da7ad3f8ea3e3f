// First Icarus check of the rudbio_ctrl sequences.
`timescale 1ns / 1ps

module rudbio_ctrl_tb;

  localparam int SETTLE_CYCLES = 24;
  localparam int LATENCY = 3;  // two synchroniser flops and the output register
  localparam int HALF_PERIOD = 500;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b1;
  logic mode = 1'b0;
  logic park, inject, hold, settle, settle_out;

  int failures = 0;
  int cycle = 0;
  int start;

  rudbio_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (.*);

  always #HALF_PERIOD clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL cycle %0d: %s", cycle, what);
    end
  endtask

  // EDGE RECORDER
  int settle_rise, settle_fall, settle_out_fall;
  int hold_rise, hold_fall, inject_rise, inject_fall;
  logic last_settle = 1'b0, last_settle_out = 1'b0, last_inject = 1'b0, last_hold = 1'b1;

  task automatic clear_marks();
    settle_rise = -1;
    settle_fall = -1;
    settle_out_fall = -1;
    hold_rise = -1;
    hold_fall = -1;
    inject_rise = -1;
    inject_fall = -1;
  endtask

  // Sample 100 ns after each rising edge, well clear of the stimulus on the falling edge.
  always @(posedge clk) begin
    #100;
    cycle++;
    // Icarus 13 returns 1 from $isunknown of a concatenation, so test the reduction instead.
    check((^{park, inject, hold, settle, settle_out}) !== 1'bx, "output unknown");
    check(!(inject && hold), "inject and hold both closed");
    check(park == inject, "park differs from inject");
    check(settle_out == (settle || last_settle), "settle_out is not settle stretched by one cycle");
    if (hold && !last_hold) check(!last_inject, "hold closed while inject was closed");
    if (inject && !last_inject) check(!last_hold, "inject closed while hold was closed");

    if (settle && !last_settle) settle_rise = cycle;
    if (!settle && last_settle) settle_fall = cycle;
    if (!settle_out && last_settle_out) settle_out_fall = cycle;
    if (hold && !last_hold) hold_rise = cycle;
    if (!hold && last_hold) hold_fall = cycle;
    if (inject && !last_inject) inject_rise = cycle;
    if (!inject && last_inject) inject_fall = cycle;

    last_settle = settle;
    last_settle_out = settle_out;
    last_inject = inject;
    last_hold = hold;
  end

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
    #200;
  endtask

  task automatic check_at(input int seen, input int expected, input string what);
    check(seen == expected, $sformatf("%s at cycle %0d, expected %0d", what, seen, expected));
  endtask

  task automatic check_reset_state(input string when);
    check({park, inject, hold, settle, settle_out} == 5'b00100,
          $sformatf("outputs %b %s, expected reset state 00100",
                    {park, inject, hold, settle, settle_out}, when));
  endtask

  initial begin
    clear_marks();

    // RESET
    #100 rst_n = 1'b0;
    wait_cycles(4);
    check_reset_state("in reset");

    // PULSE AFTER RESET RELEASE
    @(negedge clk);
    clear_marks();
    rst_n = 1'b1;
    start = cycle;
    wait_cycles(LATENCY + SETTLE_CYCLES + 4);
    check_at(settle_rise, start + LATENCY, "settle rise after reset");
    check_at(settle_fall, settle_rise + SETTLE_CYCLES, "settle fall after reset");
    check_at(settle_out_fall, settle_fall + 1, "settle_out fall after reset");
    check(hold && !inject, "not in normal mode after reset");

    // EN LOW HOLDS SETTLE
    @(negedge clk);
    clear_marks();
    en = 1'b0;
    start = cycle;
    wait_cycles(LATENCY);
    check_at(settle_rise, start + LATENCY, "settle rise after en fall");
    repeat (40) begin
      wait_cycles(1);
      check(settle && settle_out, "settle released while en is low");
    end

    @(negedge clk);
    clear_marks();
    en = 1'b1;
    start = cycle;
    wait_cycles(LATENCY + SETTLE_CYCLES + 4);
    check_at(settle_fall, start + LATENCY + SETTLE_CYCLES, "settle fall after en rise");
    check_at(settle_out_fall, settle_fall + 1, "settle_out fall after en rise");

    // ENTER TEST
    @(negedge clk);
    clear_marks();
    mode = 1'b1;
    start = cycle;
    wait_cycles(LATENCY + SETTLE_CYCLES + 4);
    check_at(hold_fall, start + LATENCY, "hold fall on entering test");
    check_at(settle_rise, hold_fall, "settle rise on entering test");
    check_at(inject_rise, hold_fall + 1, "inject rise on entering test");
    check_at(settle_fall, settle_rise + SETTLE_CYCLES, "settle fall in test");
    check_at(settle_out_fall, settle_fall + 1, "settle_out fall in test");

    // LEAVE TEST
    @(negedge clk);
    clear_marks();
    mode = 1'b0;
    start = cycle;
    wait_cycles(LATENCY + SETTLE_CYCLES + 4);
    check_at(inject_fall, start + LATENCY, "inject fall on leaving test");
    check_at(settle_rise, inject_fall, "settle rise on leaving test");
    check_at(hold_rise, inject_fall + 1, "hold rise on leaving test");
    check_at(settle_fall, settle_rise + SETTLE_CYCLES, "settle fall after test");
    check_at(settle_out_fall, settle_fall + 1, "settle_out fall after test");

    // RESTART DURING A PULSE
    @(negedge clk);
    clear_marks();
    mode = 1'b1;
    wait_cycles(10);
    @(negedge clk);
    mode = 1'b0;
    start = cycle;
    wait_cycles(LATENCY + SETTLE_CYCLES + 4);
    check_at(settle_fall, start + LATENCY + SETTLE_CYCLES, "settle fall after a restart");
    check_at(settle_out_fall, settle_fall + 1, "settle_out fall after a restart");

    // ASYNCHRONOUS RESET
    @(posedge clk);
    #250 rst_n = 1'b0;
    #1 check_reset_state("1 ns after reset assertion without a clock");

    $display("logic_failures = %0d", failures);
    if (failures != 0) $fatal(1, "rudbio_ctrl_tb failed");
    $finish;
  end

endmodule
