// Band decode and oscillator sequencer of the anti-aliasing filter.
// The band selects are decoded from bw without a clock. The oscillator starts when rst_n is high
// and either test or trim_run is high: the release is synchronised to clk, and a shift register
// of the release then closes the isolation switches, enables and kicks the negative-resistance
// cell and runs the oscillator. Clearing the release resets every flop at once, with or without
// a clock.
module aaf_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] bw,
    input  logic       test,
    input  logic       trim_run,
    output logic       sel_a,
    output logic       sel_b,
    output logic       iso,
    output logic       neg_en,
    output logic       kick,
    output logic       osc_en
);

  localparam int IsolateCycles = 4;
  localparam int KickCycles = 2;
  localparam int Stages = IsolateCycles + KickCycles;

  // band decode
  assign sel_a = !bw[1];
  assign sel_b = bw == 2'd0;

  // asynchronous clear, synchronised release
  logic clear_n;

  // always_comb runs once at time zero after the flops' processes have started, so a clear
  // that is low from power-up still reaches them in simulation (a continuous assignment can
  // settle before they listen).
  always_comb clear_n = rst_n & (test | trim_run);

  logic [1:0] sync;
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) sync <= '0;
    else sync <= {sync[0], 1'b1};

  // sequencer, stage[k] is the release delayed by k + 1 cycles
  logic [Stages-1:0] stage;
  logic kick_q;
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      stage  <= '0;
      kick_q <= 1'b0;
    end else begin
      stage  <= {stage[Stages-2:0], sync[1]};
      kick_q <= stage[IsolateCycles-2] & !stage[Stages-2];
    end

  // Every output but iso comes straight from a flop, and the OR on iso never sees its inputs
  // move in opposite directions, so no output can glitch into the analog switches. The OR holds
  // iso until neg_en has fallen, so on a clear the isolation opens after the cell is off.
  assign iso    = sync[1] | neg_en;
  assign neg_en = stage[IsolateCycles-1];
  assign osc_en = stage[Stages-1];
  assign kick   = kick_q;

endmodule
