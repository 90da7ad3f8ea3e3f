// Mode sequencing and settle timing for the rudbioamp front end.
module rudbio_ctrl #(
  parameter int SETTLE_CYCLES = 24,
  parameter int FAST_CYCLES   = 96
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic mode,
  input  logic settle_pin,
  output logic park,
  output logic inject,
  output logic hold,
  output logic settle,
  output logic settle_out,
  output logic fast
);

  localparam int Longest    = SETTLE_CYCLES > FAST_CYCLES ? SETTLE_CYCLES : FAST_CYCLES;
  localparam int CountWidth = $clog2(Longest + 1);
  localparam logic [CountWidth-1:0] SettleLoad = CountWidth'(SETTLE_CYCLES - 1);
  localparam logic [CountWidth-1:0] FastLoad   = CountWidth'(FAST_CYCLES - 1);

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_sync_n = reset_pipe[1];

  // PIN SYNCHRONISERS
  // The en chain resets to 1 so that the pulse after reset lasts exactly
  // SETTLE_CYCLES when en is already high. A low en still pulls it down two
  // cycles later, and settle is held from then on.
  logic [1:0] en_pipe;
  logic [1:0] mode_pipe;
  logic [1:0] settle_pipe;
  logic       en_sync;
  logic       mode_sync;
  logic       settle_sync;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      en_pipe     <= 2'b11;
      mode_pipe   <= 2'b00;
      settle_pipe <= 2'b00;
    end else begin
      en_pipe     <= {en_pipe[0], en};
      mode_pipe   <= {mode_pipe[0], mode};
      settle_pipe <= {settle_pipe[0], settle_pin};
    end

  assign en_sync     = en_pipe[1];
  assign mode_sync   = mode_pipe[1];
  assign settle_sync = settle_pipe[1];

  // TRIGGERS
  logic started;
  logic en_last;
  logic mode_last;
  logic settle_last;
  logic trigger;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      started     <= 1'b0;
      en_last     <= 1'b1;
      mode_last   <= 1'b0;
      settle_last <= 1'b0;
    end else begin
      started     <= 1'b1;
      en_last     <= en_sync;
      mode_last   <= mode_sync;
      settle_last <= settle_sync;
    end

  assign trigger = !started || (en_sync && !en_last) || (mode_sync != mode_last)
                || (settle_sync && !settle_last);

  // SWITCH SEQUENCING
  // Each of inject and hold may close only once the other is seen open, so
  // they can never be high in the same cycle.
  logic inject_next;
  logic hold_next;

  assign inject_next = mode_sync && !hold;
  assign hold_next   = !mode_sync && !inject;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      park   <= 1'b0;
      inject <= 1'b0;
      hold   <= 1'b1;
    end else begin
      park   <= inject_next;
      inject <= inject_next;
      hold   <= hold_next;
    end

  // SETTLE TIMER
  // One counter times the hard settle and then the fast phase after it.
  logic [CountWidth-1:0] count;
  logic [CountWidth-1:0] count_next;
  logic                  settle_q;
  logic                  settle_next;
  logic                  settle_out_q;
  logic                  fast_q;
  logic                  fast_next;

  always_comb begin
    count_next  = count;
    settle_next = settle_q;
    fast_next   = fast_q;
    if (trigger || !en_sync) begin
      count_next  = SettleLoad;
      settle_next = 1'b1;
      fast_next   = 1'b0;
    end else if (count != '0) begin
      count_next = count - 1'b1;
    end else if (settle_q) begin
      count_next  = FastLoad;
      settle_next = 1'b0;
      fast_next   = 1'b1;
    end else begin
      fast_next = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      count        <= '0;
      settle_q     <= 1'b0;
      settle_out_q <= 1'b0;
      fast_q       <= 1'b0;
    end else begin
      count        <= count_next;
      settle_q     <= settle_next;
      settle_out_q <= settle_next || settle_q;
      fast_q       <= fast_next;
    end

  // EN GATING
  // The EN pin closes both holds and ends the fast phase without waiting for
  // the clock, because the bias turns off as soon as EN falls and OUT must not
  // float until the synchroniser catches up. Each output is one gate after its
  // flop, so a change of EN alone cannot glitch it.
  assign settle     = settle_q || !en;
  assign settle_out = settle_out_q || !en;
  assign fast       = fast_q && en;

endmodule
