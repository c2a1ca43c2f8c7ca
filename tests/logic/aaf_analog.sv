`timescale 1ns/1ps
// Behavioural model of what aaf_ctrl drives: banks, trim code, isolation, negative resistance,
// kick, tout
module aaf_analog (
    input  logic       sel_a,
    input  logic       sel_b,
    input  logic [6:0] code,
    input  logic       iso,
    input  logic       neg_en,
    input  logic       kick,
    input  logic       osc_en,
    output logic       tout
);
  import aaf_check::*;

  localparam real TestRatio = 1.9374;

  // A state is judged once it has lasted 1 ps. Outputs that move on one clock edge pass through
  // each other's old values in delta cycles, and no level shifter is that fast.
  localparam realtime Settle = 1ps;

  localparam int BandUnknown = 0;
  localparam int BandUndefined = 1;
  localparam int ControlUnknown = 2;
  localparam int CellOpen = 3;
  localparam int KickIdle = 4;
  localparam int BufferIdle = 5;
  localparam int CodeUnknown = 6;

  // trim bank unit and reset code, the unit in 7.5 MHz nodes
  localparam real TrimUnit = 0.46 / 127;
  localparam int MidScale = 64;

  // untrimmed cut-off error of each band, and an oscillator that never starts
  real error[3];
  bit dead;

  logic shorted;
  logic cell_on;
  logic kicked;
  logic ringing;
  logic phase;
  bit started;
  bit [6:0] active;

  task automatic detune(real error_75, real error_80, real error_85);
    error[0] = error_75;
    error[1] = error_80;
    error[2] = error_85;
  endtask

  // cut-off of the banks, 8.5 MHz with neither and none for bank b alone
  function automatic real cutoff_mhz(logic a, logic b);
    case ({a, b})
      2'b11:   return 7.5;
      2'b10:   return 8.0;
      2'b00:   return 8.5;
      default: return 0.0;
    endcase
  endfunction

  function automatic int band_index(real fc);
    return fc < 7.75 ? 0 : fc < 8.25 ? 1 : 2;
  endfunction

  // Oscillator frequency in a band at a code. Every node scales with the code by the same
  // factor, its capacitance in 7.5 MHz nodes being 7.5 / fc plus the trim units above mid-scale.
  function automatic real osc_mhz(real fc, int trim);
    real node = 7.5 / fc;
    return fc * (1.0 + error[band_index(fc)]) / TestRatio * node /
           (node + (trim - MidScale) * TrimUnit);
  endfunction

  function automatic real half_period_ns();
    real fc = cutoff_mhz(sel_a, sel_b);
    int trim = unknown(code) ? MidScale : code;
    return fc > 0.0 ? 500.0 / osc_mhz(fc, trim) : 1.0;
  endfunction

  // one report when a harmful state begins
  function automatic void judge(int harm, bit now, string what);
    if (now && !active[harm]) fail({"model: ", what});
    active[harm] = now;
  endfunction

  // n2 and x5 shorted, cell on, oscillation from the kick, then every harmful state
  function automatic void settle();
    shorted = iso === 1'b1;
    cell_on = neg_en === 1'b1;
    if (!(shorted && cell_on) || cutoff_mhz(sel_a, sel_b) == 0.0) kicked = 1'b0;
    else if (kick === 1'b1) kicked = 1'b1;
    ringing = kicked && !dead;

    judge(BandUnknown, unknown({sel_a, sel_b}),
          $sformatf("band select unknown (sel_a %b, sel_b %b)", sel_a, sel_b));
    judge(BandUndefined, sel_a === 1'b0 && sel_b === 1'b1, "bank b selected without bank a");
    judge(ControlUnknown, unknown({iso, neg_en, kick, osc_en}),
          $sformatf("switch control unknown (iso %b, neg_en %b, kick %b, osc_en %b)",
                    iso, neg_en, kick, osc_en));
    judge(CellOpen, neg_en !== 1'b0 && !shorted,
          $sformatf("negative-resistance cell on with the switches open (iso %b, neg_en %b)",
                    iso, neg_en));
    judge(KickIdle, kick !== 1'b0 && !(shorted && cell_on),
          $sformatf("kick with the cell off or the switches open (iso %b, neg_en %b, kick %b)",
                    iso, neg_en, kick));
    judge(BufferIdle, osc_en !== 1'b0 && !kicked,
          $sformatf("oscillator buffer on before the kick (osc_en %b, kicked %b)", osc_en, kicked));
    judge(CodeUnknown, unknown(code), $sformatf("trim code unknown (%b)", code));
  endfunction

  initial begin
    kicked  = 1'b0;
    ringing = 1'b0;
    #(Settle);
    started = 1'b1;
    forever begin
      settle();
      @(sel_a, sel_b, code, iso, neg_en, kick, osc_en);
      #(Settle);
    end
  end

  // iso is held by an OR of neg_en, which orders the two within one instant, so these edges are
  // judged as they happen rather than after Settle.
  always @(negedge iso)
    if (started && neg_en !== 1'b0)
      fail($sformatf("model: isolation switches open with the cell on (neg_en %b)", neg_en));

  always @(posedge neg_en)
    if (started && iso !== 1'b1)
      fail($sformatf("model: cell enabled with the isolation switches open (iso %b)", iso));

  // L3 with C4 at the frequency of the band and code once kicked
  always begin
    phase = 1'b0;
    wait (ringing);
    while (ringing) #(half_period_ns()) phase = !phase;
  end

  // buffer onto tout, held low when off
  always_comb
    case (osc_en)
      1'b1:    tout = ringing && phase;
      1'b0:    tout = 1'b0;
      default: tout = 1'bx;
    endcase

endmodule
