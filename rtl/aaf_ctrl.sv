// Control logic of the anti-aliasing filter: band decode and oscillator sequencer.
module aaf_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] bw,
    input  logic       test,
    output logic       sel_a,
    output logic       sel_b,
    output logic       iso,
    output logic       neg_en,
    output logic       kick,
    output logic       osc_en
);

  aaf_seq seq (
      .clk,
      .rst_n,
      .bw,
      .test,
      .trim_run(1'b0),
      .sel_a,
      .sel_b,
      .iso,
      .neg_en,
      .kick,
      .osc_en
  );

endmodule
