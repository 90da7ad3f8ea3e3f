// Self-checking testbench of rudbio_ctrl against its cycle model.
`timescale 1ns / 1ps

module rudbio_ctrl_bench;

  import rudbio_ctrl_model_pkg::*;

  localparam int SettleCycles = 24;  // datasheet, Operation
  localparam int FastCycles = 96;
  localparam int RandomSequences = 300;
  localparam int ShownMismatches = 10;
  localparam int Quiet = SettleCycles + FastCycles + 8;  // cycles for a sequence to run out
  localparam int HoldCheck = 5;  // ns after EN falls

`include "rudbio_ctrl_stimulus.svh"

  logic park, inject, hold, settle, settle_out, fast;

  // SETTLE_CYCLES and FAST_CYCLES are left at their defaults.
  rudbio_ctrl dut (.*);

  rudbio_ctrl_model model;

  int sequences = 0;
  string sequence_name = "power-up";
  int compared_cycles = 0;
  int failures = 0;
  int shown = 0;
  logic [5:0] cycle_mismatch;

  // COVERAGE
  int mode_in_pulse = 0;
  int en_fall_in_pulse = 0;
  int en_rise_in_pulse = 0;
  int mode_with_en_low = 0;
  int reset_in_pulse = 0;
  int reset_in_test = 0;
  int releases = 0;
  int open_cycles = 0;
  int settle_in_pulse = 0;
  int settle_in_fast = 0;
  int en_fall_in_fast = 0;
  int fast_ends = 0;
  int hold_checks = 0;
  int phase_changes[3] = '{0, 0, 0};

  function automatic void pin_changed(int pin, logic value, int at);
    bit pulse = model.running() && model.settle && model.en_seen(0);
    phase_changes[at * 3 / Period]++;
    case (pin)
      PinMode: begin
        if (pulse) mode_in_pulse++;
        if (model.running() && !model.en_seen(0) && en === 1'b0) mode_with_en_low++;
      end
      PinEnable: begin
        if (pulse && value === 1'b0) en_fall_in_pulse++;
        if (model.running() && model.settle && value === 1'b1) en_rise_in_pulse++;
        if (model.running() && model.fast && value === 1'b0) en_fall_in_fast++;
      end
      PinSettle: begin
        if (pulse && value === 1'b1) settle_in_pulse++;
        if (model.running() && model.fast && model.en_seen(0) && value === 1'b1) settle_in_fast++;
      end
      default: begin
        if (value === 1'b0) begin
          if (pulse) reset_in_pulse++;
          if (model.running() && model.switches == Test) reset_in_test++;
          model.reset();
        end else begin
          releases++;
        end
      end
    endcase
  endfunction

  // CHECKS
  function automatic void compare();
    logic [5:0] expected;
    logic [5:0] actual;
    logic [5:0] mismatch;
    if (!model.known) return;
    expected = model.outputs(en);
    actual = {park, inject, hold, settle, settle_out, fast};
    for (int i = 0; i < 6; i++) mismatch[i] = actual[i] !== expected[i];
    cycle_mismatch |= mismatch;
    if (mismatch != 0 && shown < ShownMismatches) begin
      shown++;
      $display("mismatch: cycle %0d, %0d ns after its edge (%s), park inject hold settle settle_out fast %b, model %b",
               cycle, ($time + Period / 2) % Period, sequence_name, actual, expected);
    end
  endfunction

  always @(posedge clk) begin
    bit fast_before;
    fast_before = model.fast;
    model.clock(rst_n, en, mode, settle_pin);
    if (model.running() && fast_before && !model.fast && !model.settle) fast_ends++;
    cycle_mismatch = '0;
    #(EarlyCheck) compare();
    #(LateCheck - EarlyCheck) compare();
    if (model.known) begin
      compared_cycles++;
      if (model.switches == Open) open_cycles++;
      for (int i = 0; i < 6; i++) failures += cycle_mismatch[i];
    end
  end

  // EN LOW HOLD
  // settle and settle_out must close and fast must drop within HoldCheck of EN falling, with no
  // clock edge in between. Each miss counts as one failure.
  always @(negedge en) begin
    int edge_before;
    edge_before = cycle;
    #(HoldCheck);
    if (model.known && en === 1'b0) begin
      hold_checks++;
      if (cycle != edge_before || settle !== 1'b1 || settle_out !== 1'b1 || fast !== 1'b0) begin
        failures++;
        if (shown < ShownMismatches) begin
          shown++;
          $display("EN low not held: cycle %0d, %0d ns after EN fell (%s), settle settle_out fast %b%b%b",
                   cycle, HoldCheck, sequence_name, settle, settle_out, fast);
        end
      end
    end
  end

  // DIRECTED SEQUENCES
  int phase_points[5] = '{Guard, 137, Period / 2, 863, Period - Guard};
  int phase_ends[2] = '{SettleCycles, SettleCycles + FastCycles};

  task automatic begin_sequence(string name);
    sequences++;
    sequence_name = name;
  endtask

  task automatic set_pin(int pin, logic value, int at = Period / 2);
    change(pin, value, at);
    next_cycle();
  endtask

  task automatic directed();
    begin_sequence("reset release with EN high");
    set_pin(PinReset, 1'b0, 300);
    run_cycles(3);
    set_pin(PinReset, 1'b1);
    run_cycles(Quiet);

    begin_sequence("EN low holds settle");
    set_pin(PinEnable, 1'b0);
    run_cycles(40);
    set_pin(PinEnable, 1'b1);
    run_cycles(Quiet);

    begin_sequence("enter and leave test");
    set_pin(PinMode, 1'b1);
    run_cycles(Quiet);
    set_pin(PinMode, 1'b0);
    run_cycles(Quiet);

    begin_sequence("MODE changes during a pulse");
    set_pin(PinMode, 1'b1);
    run_cycles(10);
    set_pin(PinMode, 1'b0);
    run_cycles(4);
    set_pin(PinMode, 1'b1);
    run_cycles(Quiet);

    begin_sequence("MODE changes as a pulse ends");
    for (int wait_cycles = SettleCycles - 3; wait_cycles <= SettleCycles + 1; wait_cycles++) begin
      set_pin(PinMode, !mode_next, Guard);
      run_cycles(wait_cycles);
      set_pin(PinMode, !mode_next, Period - Guard);
      run_cycles(Quiet);
    end

    begin_sequence("EN falls during a pulse");
    set_pin(PinMode, 1'b0);
    run_cycles(8);
    set_pin(PinEnable, 1'b0);
    run_cycles(5);
    set_pin(PinEnable, 1'b1);
    run_cycles(12);
    set_pin(PinEnable, 1'b0, 700);
    set_pin(PinEnable, 1'b1, 300);
    run_cycles(Quiet);

    begin_sequence("EN low through a mode change");
    set_pin(PinEnable, 1'b0);
    run_cycles(5);
    set_pin(PinMode, 1'b1);
    run_cycles(5);
    set_pin(PinEnable, 1'b1);
    run_cycles(Quiet);
    set_pin(PinEnable, 1'b0);
    set_pin(PinMode, 1'b0);
    run_cycles(1);
    set_pin(PinMode, 1'b1);
    run_cycles(1);
    set_pin(PinMode, 1'b0);
    run_cycles(30);
    set_pin(PinEnable, 1'b1);
    run_cycles(Quiet);

    begin_sequence("SETTLE runs the whole sequence");
    set_pin(PinSettle, 1'b1);
    run_cycles(Quiet);
    set_pin(PinSettle, 1'b0);
    run_cycles(8);

    begin_sequence("SETTLE during the hard settle");
    set_pin(PinSettle, 1'b1);
    run_cycles(10);
    set_pin(PinSettle, 1'b0);
    run_cycles(3);
    set_pin(PinSettle, 1'b1);
    run_cycles(Quiet);
    set_pin(PinSettle, 1'b0);
    run_cycles(2);

    begin_sequence("SETTLE during the fast phase");
    set_pin(PinSettle, 1'b1);
    run_cycles(SettleCycles + 40);
    set_pin(PinSettle, 1'b0);
    run_cycles(2);
    set_pin(PinSettle, 1'b1);
    run_cycles(SettleCycles + 90);
    set_pin(PinSettle, 1'b0, 900);
    set_pin(PinSettle, 1'b1, 100);
    run_cycles(Quiet);
    set_pin(PinSettle, 1'b0);
    run_cycles(2);

    // The second rising edge lands a few cycles either side of each phase end.
    begin_sequence("SETTLE as a phase ends");
    foreach (phase_ends[k])
      for (int wait_cycles = phase_ends[k] - 3; wait_cycles <= phase_ends[k] + 1; wait_cycles++) begin
        set_pin(PinSettle, 1'b1, Guard);
        run_cycles(wait_cycles - 1);
        set_pin(PinSettle, 1'b0);
        set_pin(PinSettle, 1'b1, Period - Guard);
        run_cycles(Quiet);
        set_pin(PinSettle, 1'b0);
      end

    begin_sequence("EN falls during the fast phase");
    set_pin(PinSettle, 1'b1);
    run_cycles(SettleCycles + 20);
    set_pin(PinEnable, 1'b0, 300);
    run_cycles(5);
    set_pin(PinEnable, 1'b1, 700);
    run_cycles(SettleCycles + 20);
    change(PinEnable, 1'b0, 200);
    change(PinEnable, 1'b1, 800);
    next_cycle();
    run_cycles(Quiet);
    set_pin(PinSettle, 1'b0);
    run_cycles(2);

    begin_sequence("SETTLE with EN low");
    set_pin(PinEnable, 1'b0);
    run_cycles(5);
    set_pin(PinSettle, 1'b1);
    run_cycles(5);
    set_pin(PinSettle, 1'b0);
    run_cycles(3);
    set_pin(PinEnable, 1'b1);
    run_cycles(SettleCycles + 10);
    set_pin(PinEnable, 1'b0);
    set_pin(PinSettle, 1'b1);
    run_cycles(1);
    set_pin(PinEnable, 1'b1);
    run_cycles(Quiet);
    set_pin(PinSettle, 1'b0);
    run_cycles(2);

    begin_sequence("SETTLE held high through reset");
    set_pin(PinSettle, 1'b1);
    run_cycles(SettleCycles + 30);
    set_pin(PinReset, 1'b0, 400);
    run_cycles(3);
    set_pin(PinReset, 1'b1, 600);
    run_cycles(Quiet);
    set_pin(PinSettle, 1'b0);
    run_cycles(2);

    begin_sequence("RST_N during a pulse");
    set_pin(PinMode, 1'b1);
    run_cycles(6);
    set_pin(PinReset, 1'b0, 123);
    run_cycles(2);
    set_pin(PinReset, 1'b1, 877);
    run_cycles(Quiet);
    set_pin(PinMode, 1'b0);
    run_cycles(3);
    set_pin(PinReset, 1'b0, Guard);
    set_pin(PinReset, 1'b1, Period - Guard);
    run_cycles(2);
    change(PinReset, 1'b0, 400);
    change(PinReset, 1'b1, 600);
    next_cycle();
    run_cycles(Quiet);

    begin_sequence("one-cycle MODE and SETTLE pulses");
    set_pin(PinMode, 1'b1, 900);
    set_pin(PinMode, 1'b0, 100);
    run_cycles(Quiet);
    set_pin(PinMode, 1'b1);
    run_cycles(Quiet);
    set_pin(PinMode, 1'b0, 900);
    set_pin(PinMode, 1'b1, 100);
    run_cycles(Quiet);

    set_pin(PinSettle, 1'b1, 900);
    set_pin(PinSettle, 1'b0, 100);
    run_cycles(Quiet);

    begin_sequence("pulses shorter than a cycle");
    change(PinMode, 1'b0, 200);
    change(PinMode, 1'b1, 800);
    next_cycle();
    change(PinSettle, 1'b1, 300);
    change(PinSettle, 1'b0, 700);
    next_cycle();
    change(PinEnable, 1'b0, Guard);
    change(PinEnable, 1'b1, Period - Guard);
    next_cycle();
    run_cycles(Quiet);

    begin_sequence("changes at several phases");
    for (int i = 0; i < 5; i++) begin
      set_pin(PinMode, !mode_next, phase_points[i]);
      run_cycles(Quiet);
      set_pin(PinEnable, 1'b0, phase_points[i]);
      run_cycles(3);
      set_pin(PinEnable, 1'b1, phase_points[i]);
      run_cycles(Quiet);
      set_pin(PinSettle, 1'b1, phase_points[i]);
      run_cycles(SettleCycles + 10);
      set_pin(PinSettle, 1'b0, phase_points[i]);
      run_cycles(Quiet);
    end
  endtask

  // RUN
  initial begin
    model = new(SettleCycles, FastCycles);
    seed = 20240611;
    rst_n = 1'b1;
    en = 1'b1;
    mode = 1'b0;
    settle_pin = 1'b0;
    {rst_n_next, en_next, mode_next, settle_pin_next} = 4'b1100;

    directed();

    for (int i = 0; i < RandomSequences; i++) begin
      begin_sequence($sformatf("random sequence %0d", i));
      random_sequence(pick(40, 400));
    end

    sequence_name = "end";
    if (rst_n_next !== 1'b1) change(PinReset, 1'b1, pick_at());
    if (en_next !== 1'b1) change(PinEnable, 1'b1, pick_at());
    next_cycle();
    run_cycles(Quiet);

    // REPORT
    $display("%s: %0d sequences, %0d cycles compared, %0d output-cycles mismatching",
             Netlist, sequences, compared_cycles, failures);
    $display("%s: changes early, mid and late in the cycle %0d %0d %0d", Netlist,
             phase_changes[0], phase_changes[1], phase_changes[2]);
    $display("%s: MODE in a pulse %0d, EN falling in a pulse %0d, EN rising in a pulse %0d, MODE with EN low %0d",
             Netlist, mode_in_pulse, en_fall_in_pulse, en_rise_in_pulse, mode_with_en_low);
    $display("%s: RST_N in a pulse %0d, in test %0d, releases %0d, cycles with both switches open %0d",
             Netlist, reset_in_pulse, reset_in_test, releases, open_cycles);
    $display("%s: SETTLE in a pulse %0d, in the fast phase %0d, EN falling in the fast phase %0d, fast phases run out %0d, EN low checks %0d",
             Netlist, settle_in_pulse, settle_in_fast, en_fall_in_fast, fast_ends, hold_checks);

    // A bench that compares nothing, or never reaches a case it is meant to cover, must not pass.
    if (compared_cycles == 0 || mode_in_pulse == 0 || en_fall_in_pulse == 0 || en_rise_in_pulse == 0
        || mode_with_en_low == 0 || reset_in_pulse == 0 || reset_in_test == 0 || releases == 0
        || open_cycles == 0 || phase_changes[0] == 0 || phase_changes[1] == 0 || phase_changes[2] == 0
        || settle_in_pulse == 0 || settle_in_fast == 0 || en_fall_in_fast == 0 || fast_ends == 0
        || hold_checks == 0)
      $fatal(1, "%s: a case above was never reached", Netlist);

    $display("bench result: failures %0d cycles %0d sequences %0d", failures, compared_cycles, sequences);
    $finish;
  end

endmodule
