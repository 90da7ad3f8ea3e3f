// Reset test of rudbio_ctrl: no output may be unknown once RST_N has been asserted.
`timescale 1ns / 1ps

module rudbio_ctrl_reset;

  localparam int ResetPoints = 100;  // each power-up start
  localparam int IdleLimit = 160;  // cycles from release to idle
  localparam int ShownUnknowns = 10;
  localparam int AssertionCheck = 20;  // ns after RST_N falls, before the late check

`include "rudbio_ctrl_stimulus.svh"

  logic park, inject, hold, settle, settle_out, fast;

  rudbio_ctrl dut (.*);

  bit watching = 0;  // from the first assertion of RST_N to the end
  bit arming = 0;
  string point_name = "power-up";
  int points = 0;
  int checks = 0;
  int unknowns = 0;
  int shown = 0;
  int not_idle = 0;

  // STATES AT ASSERTION
  int in_pulse = 0;
  int in_fast = 0;
  int in_test = 0;
  int in_open = 0;
  int with_en_low = 0;

  function automatic void pin_changed(int pin, logic value, int at);
    if (pin != PinReset || value !== 1'b0) return;
    watching = 1;
    if (arming) begin
      arming = 0;
      points++;
      if (settle === 1'b1 && en === 1'b1) in_pulse++;
      if (fast === 1'b1) in_fast++;
      if (inject === 1'b1) in_test++;
      if (hold === 1'b0 && inject === 1'b0) in_open++;
      if (en === 1'b0) with_en_low++;
    end
  endfunction

  // CHECKS
  function automatic void check();
    logic [5:0] outputs;
    if (!watching) return;
    outputs = {park, inject, hold, settle, settle_out, fast};
    checks++;
    for (int i = 0; i < 6; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknowns++;
        if (shown < ShownUnknowns) begin
          shown++;
          $display("unknown: cycle %0d, %0d ns after its edge (%s), park inject hold settle settle_out fast %b",
                   cycle, ($time + Period / 2) % Period, point_name, outputs);
        end
      end
  endfunction

  always @(posedge clk) begin
    #(EarlyCheck) check();
    #(LateCheck - EarlyCheck) check();
  end

  // Each assertion is checked before the next clock edge as well, to catch a flop that only a
  // clock edge would set.
  always @(negedge rst_n) #(AssertionCheck) check();

  // RESET POINTS
  // Every release starts a settle pulse. The logic is idle once that pulse, its settle_out tail
  // and the fast phase are over and the switches have followed MODE.
  task automatic wait_idle(logic mode_after);
    bit pulse_seen = 0;
    int quiet = 0;
    int cycles = 0;

    while (quiet < 2 && cycles < IdleLimit) begin
      next_cycle();
      cycles++;
      #(LateCheck);
      if (settle_out === 1'b1) pulse_seen = 1;
      if (pulse_seen && settle === 1'b0 && settle_out === 1'b0 && fast === 1'b0
          && park === mode_after && inject === mode_after && hold === !mode_after)
        quiet++;
      else
        quiet = 0;
    end
    if (quiet < 2) begin
      not_idle++;
      $display("not idle: %0d cycles after release (%s)", cycles, point_name);
    end
  endtask

  task automatic set_pins_for_release(logic mode_after);
    if (en_next !== 1'b1) change(PinEnable, 1'b1, pick_at());
    if (mode_next !== mode_after) change(PinMode, mode_after, pick_at());
    if (settle_pin_next !== 1'b0 && settle_pin_next !== 1'b1) change(PinSettle, 1'b0, pick_at());
  endtask

  // A held reset is asserted at assert_at and released hold_cycles later at release_at. A short
  // one is asserted and released within one cycle, which no edge sees.
  task automatic reset_point(bit short, int assert_at, int hold_cycles, int release_at,
                             logic mode_after);
    if (rst_n_next !== 1'b1) $fatal(1, "RST_N is already low at %s", point_name);
    arming = 1;
    if (short) begin
      change(PinReset, 1'b0, assert_at);
      change(PinReset, 1'b1, release_at);
      set_pins_for_release(mode_after);
      next_cycle();
    end else begin
      change(PinReset, 1'b0, assert_at);
      next_cycle();
      run_cycles(hold_cycles);
      set_pins_for_release(mode_after);
      next_cycle();
      change(PinReset, 1'b1, release_at);
      next_cycle();
    end
    wait_idle(mode_after);
  endtask

  // POWER-UP
  // Every flop starts unknown. Start 0 asserts RST_N before the first clock edge with MODE and
  // SETTLE unknown, start 1 runs the clock with every pin unknown first, and start 2 runs it
  // with RST_N high and the other pins driven. EN reaches settle, settle_out and fast through a
  // gate, so it is driven from the assertion on (low in start 0, high in start 1).
  task automatic power_up(int variant);
    rst_n = 1'bx;
    en = 1'bx;
    mode = 1'bx;
    settle_pin = 1'bx;
    {rst_n_next, en_next, mode_next, settle_pin_next} = 4'bxxxx;
    arming = 1;
    case (variant)
      0: begin
        #(Period / 4) {rst_n, en} = 2'b00;
        pin_changed(PinReset, 1'b0, Period / 4);
        {rst_n_next, en_next} = 2'b00;
        run_cycles(3);
        set_pins_for_release(1'b0);
        next_cycle();
        change(PinReset, 1'b1, Period / 2);
        next_cycle();
        wait_idle(1'b0);
      end
      1: begin
        run_cycles(5);
        change(PinReset, 1'b0, 600);
        change(PinEnable, 1'b1, 600);
        next_cycle();
        run_cycles(2);
        set_pins_for_release(1'b1);
        next_cycle();
        change(PinReset, 1'b1, Guard);
        next_cycle();
        wait_idle(1'b1);
      end
      default: begin
        change(PinReset, 1'b1, 300);
        change(PinEnable, 1'b1, 300);
        change(PinMode, 1'b0, 300);
        change(PinSettle, 1'b0, 300);
        run_cycles(4);
        reset_point(0, Period - Guard, 0, Period - Guard, 1'b0);
      end
    endcase
  endtask

  // RUN
  int variant;

  initial begin
    if (!$value$plusargs("start=%d", variant)) $fatal(1, "no +start=N given");
    seed = 7919 * (variant + 1);

    power_up(variant);

    for (int i = 0; i < ResetPoints; i++) begin
      point_name = $sformatf("start %0d, reset point %0d", variant, i);
      random_sequence(pick(1, 150));
      if (chance(200))
        reset_point(1, pick(Guard, Period / 2), 0, pick(Period / 2 + 1, Period - Guard), pick(0, 1));
      else reset_point(0, pick_at(), pick(0, 4), pick_at(), pick(0, 1));
    end

    // REPORT
    $display("%s start %0d: %0d resets, %0d checks, %0d unknown outputs", Netlist, variant,
             points, checks, unknowns);
    $display("%s start %0d: asserted in a pulse %0d, in the fast phase %0d, in test %0d, with both switches open %0d, with EN low %0d",
             Netlist, variant, in_pulse, in_fast, in_test, in_open, with_en_low);
    if (points != ResetPoints + 1 || checks == 0 || in_pulse == 0 || in_fast == 0 || in_test == 0
        || not_idle != 0)
      $fatal(1, "%s start %0d: the reset test did not run as planned", Netlist, variant);
    $display("reset result: unknowns %0d resets %0d", unknowns, points);
    $finish;
  end

endmodule
