// NETLIST UNDER TEST
`ifdef GATES
localparam string Netlist = "gate";
`else
localparam string Netlist = "rtl";
`endif

// CLOCK AND PINS
// RST_N, EN, MODE and SETTLE are asynchronous to CLK. In a zero-delay simulation a change on the
// sampling edge would race the flops, so every change is placed at least Guard after one rising
// edge and Guard before the next. The checks sit inside those margins.
localparam int Period = 1000;  // ns, the 1 MHz control clock
localparam int Guard = 50;
localparam int EarlyCheck = 25;
localparam int LateCheck = Period - 25;

localparam int PinReset = 0;
localparam int PinEnable = 1;
localparam int PinMode = 2;
localparam int PinSettle = 3;
localparam int MaxChanges = 8;

logic clk = 1'b0;
logic rst_n;
logic en;
logic mode;
logic settle_pin;
int cycle = 0;  // rising edges so far
int seed;

always #(Period / 2) clk = !clk;

always @(posedge clk) cycle++;

// PIN CHANGES
// Changes are collected for the coming cycle and applied after its rising edge in time order.
int change_pin[MaxChanges];
logic change_value[MaxChanges];
int change_at[MaxChanges];
int change_count = 0;
logic rst_n_next, en_next, mode_next, settle_pin_next;  // pins once the collected changes are applied

function automatic void change(int pin, logic value, int at);
  if (at < Guard || at > Period - Guard)
    $fatal(1, "pin change at %0d ns lies within %0d ns of a rising edge", at, Guard);
  if (change_count == MaxChanges) $fatal(1, "more than %0d pin changes in one cycle", MaxChanges);
  change_pin[change_count] = pin;
  change_value[change_count] = value;
  change_at[change_count] = at;
  change_count++;
  case (pin)
    PinReset:  rst_n_next = value;
    PinEnable: en_next = value;
    PinMode:   mode_next = value;
    default:   settle_pin_next = value;
  endcase
endfunction

function automatic void drive(int pin, logic value);
  case (pin)
    PinReset:  rst_n = value;
    PinEnable: en = value;
    PinMode:   mode = value;
    default:   settle_pin = value;
  endcase
endfunction

task automatic next_cycle();
  int elapsed;
  int pin;
  logic value;
  int at;

  @(posedge clk);

  // TIME ORDER
  for (int i = 1; i < change_count; i++)
    for (int j = i; j > 0 && change_at[j - 1] > change_at[j]; j--) begin
      pin = change_pin[j];
      value = change_value[j];
      at = change_at[j];
      change_pin[j] = change_pin[j - 1];
      change_value[j] = change_value[j - 1];
      change_at[j] = change_at[j - 1];
      change_pin[j - 1] = pin;
      change_value[j - 1] = value;
      change_at[j - 1] = at;
    end

  // APPLY
  elapsed = 0;
  for (int i = 0; i < change_count; i++) begin
    #(change_at[i] - elapsed);
    elapsed = change_at[i];
    drive(change_pin[i], change_value[i]);
    pin_changed(change_pin[i], change_value[i], change_at[i]);
  end
  change_count = 0;
endtask

task automatic run_cycles(int count);
  repeat (count) next_cycle();
endtask

// RANDOM SEQUENCES
function automatic int pick(int low, int high);
  int draw = $random(seed);
  return low + int'({1'b0, draw[30:0]} % (high - low + 1));
endfunction

function automatic int pick_at();
  return pick(Guard, Period - Guard);
endfunction

function automatic bit chance(int per_mille);
  return pick(1, 1000) <= per_mille;
endfunction

// Each style sets per-mille rates of a change on each pin in a cycle. Style 0 lets whole
// sequences finish, 1 restarts them, 2 toggles MODE every few cycles, 3 keeps EN mostly low,
// 4 adds pulses shorter than a cycle, which no edge may see, and 5 toggles SETTLE every few
// tens of cycles, so its rising edges land in both the hard settle and the fast phase.
localparam int Styles = 6;

task automatic random_sequence(int length);
  int style = pick(0, Styles - 1);
  int en_rate, mode_rate, settle_rate, reset_rate, glitch_rate;
  int reset_left = 0;
  int first, second;
  int glitch_pin;

  case (style)
    0: begin en_rate = 3;   mode_rate = 4;   settle_rate = 3;   reset_rate = 1;  glitch_rate = 0;   end
    1: begin en_rate = 150; mode_rate = 250; settle_rate = 150; reset_rate = 15; glitch_rate = 0;   end
    2: begin en_rate = 0;   mode_rate = 400; settle_rate = 0;   reset_rate = 0;  glitch_rate = 0;   end
    3: begin en_rate = 30;  mode_rate = 100; settle_rate = 50;  reset_rate = 5;  glitch_rate = 0;   end
    4: begin en_rate = 50;  mode_rate = 80;  settle_rate = 40;  reset_rate = 10; glitch_rate = 100; end
    default: begin en_rate = 0; mode_rate = 0; settle_rate = 60; reset_rate = 0; glitch_rate = 0; end
  endcase
  if (style == 3 && en_next === 1'b1) begin
    change(PinEnable, 1'b0, pick_at());
    next_cycle();
  end

  repeat (length) begin
    // SHORT PULSES
    glitch_pin = -1;
    if (chance(glitch_rate)) begin
      glitch_pin = pick(PinReset, PinSettle);
      if (glitch_pin == PinReset && (reset_left > 0 || rst_n_next !== 1'b1)) glitch_pin = -1;
      if (glitch_pin >= 0) begin
        first = pick(Guard, Period / 2);
        second = pick(first + 1, Period - Guard);
        case (glitch_pin)
          PinReset: begin
            change(PinReset, 1'b0, first);
            change(PinReset, 1'b1, second);
          end
          PinEnable: begin
            change(PinEnable, !en_next, first);
            change(PinEnable, !en_next, second);
          end
          PinMode: begin
            change(PinMode, !mode_next, first);
            change(PinMode, !mode_next, second);
          end
          default: begin
            change(PinSettle, !settle_pin_next, first);
            change(PinSettle, !settle_pin_next, second);
          end
        endcase
      end
    end

    // ENABLE, MODE AND SETTLE
    // In style 3 a high EN falls again soon.
    if (glitch_pin != PinEnable) begin
      if (chance(en_rate)) change(PinEnable, !en_next, pick_at());
      else if (style == 3 && en_next === 1'b1 && chance(300)) change(PinEnable, 1'b0, pick_at());
    end
    if (glitch_pin != PinMode && chance(mode_rate)) change(PinMode, !mode_next, pick_at());
    if (glitch_pin != PinSettle && chance(settle_rate))
      change(PinSettle, !settle_pin_next, pick_at());

    // RESET
    if (glitch_pin != PinReset) begin
      if (reset_left > 0) begin
        reset_left--;
        if (reset_left == 0) change(PinReset, 1'b1, pick_at());
      end else if (chance(reset_rate)) begin
        change(PinReset, 1'b0, pick_at());
        reset_left = pick(1, 30);
      end
    end

    next_cycle();
  end

  if (reset_left > 0) begin
    change(PinReset, 1'b1, pick_at());
    next_cycle();
  end
endtask
