// Control logic of the anti-aliasing filter: the sequencer and the self-trim
module aaf_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] bw,
    input  logic       test,
    input  logic       cal,
    input  logic       osc,
    output logic       sel_a,
    output logic       sel_b,
    output logic       iso,
    output logic       neg_en,
    output logic       kick,
    output logic       osc_en,
    output logic [6:0] code,
    output logic       trimmed
);

  logic trim_run;
  logic [1:0] band;

  aaf_trim trim (
      .clk,
      .rst_n,
      .bw,
      .test,
      .cal,
      .osc,
      .osc_en,
      .trim_run,
      .band,
      .code,
      .trimmed
  );

  aaf_seq seq (
      .clk,
      .rst_n,
      .bw(band),
      .test,
      .trim_run,
      .sel_a,
      .sel_b,
      .iso,
      .neg_en,
      .kick,
      .osc_en
  );

endmodule
