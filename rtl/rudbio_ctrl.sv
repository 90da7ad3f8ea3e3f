// Mode sequencing and settle timing for the rudbioamp front end.
module rudbio_ctrl #(
  parameter int SETTLE_CYCLES = 24
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic mode,
  output logic park,
  output logic inject,
  output logic hold,
  output logic settle,
  output logic settle_out
);

  localparam int CountWidth = $clog2(SETTLE_CYCLES + 1);
  localparam logic [CountWidth-1:0] CountLoad = CountWidth'(SETTLE_CYCLES - 1);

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
  logic       en_sync;
  logic       mode_sync;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      en_pipe   <= 2'b11;
      mode_pipe <= 2'b00;
    end else begin
      en_pipe   <= {en_pipe[0], en};
      mode_pipe <= {mode_pipe[0], mode};
    end

  assign en_sync   = en_pipe[1];
  assign mode_sync = mode_pipe[1];

  // TRIGGERS
  logic started;
  logic en_last;
  logic mode_last;
  logic trigger;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      started   <= 1'b0;
      en_last   <= 1'b1;
      mode_last <= 1'b0;
    end else begin
      started   <= 1'b1;
      en_last   <= en_sync;
      mode_last <= mode_sync;
    end

  assign trigger = !started || (en_sync && !en_last) || (mode_sync != mode_last);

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
  logic [CountWidth-1:0] count;
  logic [CountWidth-1:0] count_next;
  logic                  settle_next;

  always_comb begin
    count_next  = count;
    settle_next = settle;
    if (trigger || !en_sync) begin
      count_next  = CountLoad;
      settle_next = 1'b1;
    end else if (count != '0) begin
      count_next = count - 1'b1;
    end else begin
      settle_next = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      count      <= '0;
      settle     <= 1'b0;
      settle_out <= 1'b0;
    end else begin
      count      <= count_next;
      settle     <= settle_next;
      settle_out <= settle_next || settle;
    end

endmodule
