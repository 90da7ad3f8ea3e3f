// Cycle model of rudbio_ctrl, written from its documented behaviour.
`timescale 1ns / 1ps

package rudbio_ctrl_model_pkg;

  typedef enum logic [1:0] {
    Normal,  // hold closed
    Open,    // hold and inject both open
    Test     // park and inject closed
  } switch_state_t;

  class rudbio_ctrl_model;

    localparam int SyncStages = 2;
    localparam int ReleaseEdges = 2;

    int settle_cycles;
    int fast_cycles;
    bit known;  // false until the first reset
    int release_edges;
    int edge_count;  // edges since the logic came out of reset
    bit [3:0] en_samples;  // newest in bit 0
    bit [3:0] mode_samples;
    bit [3:0] settle_samples;  // SETTLE pin
    int settle_until;
    int fast_until;
    switch_state_t switches;
    bit settle;
    bit settle_out;
    bit fast;

    function new(int settle_cycles, int fast_cycles);
      this.settle_cycles = settle_cycles;
      this.fast_cycles = fast_cycles;
      known = 0;
    endfunction

    function void reset();
      known = 1;
      release_edges = 0;
      edge_count = 0;
      en_samples = '0;
      mode_samples = '0;
      settle_samples = '0;
      settle_until = 0;
      fast_until = 0;
      switches = Normal;
      settle = 0;
      settle_out = 0;
      fast = 0;
    endfunction

    // Pin values as the logic sees them at edge edge_count - back. Before the first samples
    // arrive the synchronisers hold their reset values (EN high, MODE and SETTLE low).
    // Icarus 13 ignores a variable bit-select of a class property and returns bit 0, so the
    // samples are copied to a local vector first.
    function bit en_seen(int back);
      bit [3:0] samples;
      samples = en_samples;
      return edge_count - back - SyncStages < 1 ? 1'b1 : samples[back + SyncStages];
    endfunction

    function bit mode_seen(int back);
      bit [3:0] samples;
      samples = mode_samples;
      return edge_count - back - SyncStages < 1 ? 1'b0 : samples[back + SyncStages];
    endfunction

    function bit settle_pin_seen(int back);
      bit [3:0] samples;
      samples = settle_samples;
      return edge_count - back - SyncStages < 1 ? 1'b0 : samples[back + SyncStages];
    endfunction

    function bit running();
      return known && release_edges == ReleaseEdges;
    endfunction

    function void clock(logic rst_n, logic en, logic mode, logic settle_pin);
      bit restart;
      bit settle_before;

      if (rst_n === 1'b0) begin
        reset();
        return;
      end
      if (!known) return;
      if (release_edges < ReleaseEdges) begin
        release_edges++;
        return;
      end

      // SAMPLES
      edge_count++;
      en_samples = {en_samples[2:0], en};
      mode_samples = {mode_samples[2:0], mode};
      settle_samples = {settle_samples[2:0], settle_pin};

      // SETTLE SEQUENCE
      // The hard settle runs for settle_cycles edges from the last restart and the fast phase
      // for fast_cycles edges after it. EN held low restarts the sequence on every edge.
      restart = edge_count == 1
             || (en_seen(0) && !en_seen(1))
             || mode_seen(0) != mode_seen(1)
             || (settle_pin_seen(0) && !settle_pin_seen(1))
             || !en_seen(0);
      if (restart) begin
        settle_until = edge_count + settle_cycles;
        fast_until = settle_until + fast_cycles;
      end
      settle_before = settle;
      settle = edge_count < settle_until;
      settle_out = settle || settle_before;
      fast = !settle && edge_count < fast_until;

      // SWITCHES
      case (switches)
        Normal: if (mode_seen(0)) switches = Open;
        Open:   switches = mode_seen(0) ? Test : Normal;
        Test:   if (!mode_seen(0)) switches = Open;
        default: switches = Normal;
      endcase
    endfunction

    // A low EN pin forces settle and settle_out high and fast low at once, before any edge.
    function logic [5:0] outputs(logic en);  // park, inject, hold, settle, settle_out, fast
      return {switches == Test, switches == Test, switches == Normal, settle || !en,
              settle_out || !en, fast && en};
    endfunction

  endclass

endpackage
