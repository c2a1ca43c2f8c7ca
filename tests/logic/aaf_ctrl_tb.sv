`timescale 1ns/1ps
// Self-checking testbench of aaf_ctrl on the analog model, clocked at 50 MHz
module aaf_ctrl_tb;
  import aaf_check::*;

  localparam realtime Period = 20ns;
  localparam realtime Limit = 2ms;
  localparam int SyncEdges = 2;
  localparam int IsolateCycles = 4;
  localparam int KickCycles = 2;
  localparam int CellEdges = SyncEdges + IsolateCycles;
  localparam int RunEdges = CellEdges + KickCycles;
  localparam real TestRatio = 1.9374;

  localparam int Running = 0;
  localparam int StoppedLow = 1;
  localparam int StoppedHigh = 2;

  logic clk;
  logic rst_n;
  logic test;
  logic [1:0] bw;
  wire sel_a, sel_b, iso, neg_en, kick, osc_en, tout;

  aaf_ctrl dut (.*);

  aaf_analog analog (
      .sel_a(sel_a),
      .sel_b(sel_b),
      .iso(iso),
      .neg_en(neg_en),
      .kick(kick),
      .osc_en(osc_en),
      .tout(tout)
  );

  // tout edges
  bit quiet;
  int rises;
  realtime first_rise;
  realtime last_rise;

  always @(posedge tout) begin
    if (quiet) fail("tout rises in normal mode");
    if (rises == 0) first_rise = $realtime;
    last_rise = $realtime;
    rises++;
  end

  // band table: banks {a, b} and cut-off of each bw code
  function automatic logic [1:0] banks(logic [1:0] code);
    case (code)
      2'd0:    return 2'b11;
      2'd1:    return 2'b10;
      default: return 2'b00;
    endcase
  endfunction

  function automatic real cutoff_mhz(logic [1:0] code);
    case (code)
      2'd0:    return 7.5;
      2'd1:    return 8.0;
      default: return 8.5;
    endcase
  endfunction

  function automatic string clock_name(int clock);
    case (clock)
      Running:    return "running";
      StoppedLow: return "stopped low";
      default:    return "stopped high";
    endcase
  endfunction

  // {iso, neg_en, kick, osc_en} after a number of rising edges since the release
  function automatic logic [3:0] sequence_at(int edges);
    return {edges >= SyncEdges, edges >= CellEdges, edges >= CellEdges && edges < RunEdges,
            edges >= RunEdges};
  endfunction

  function automatic void compare(string where, string name, logic got, logic want);
    if (got !== want) fail($sformatf("%s: %s is %b, expected %b", where, name, got, want));
  endfunction

  function automatic void expect_outputs(string where, int edges);
    logic [3:0] want;
    logic [1:0] bank;
    want = sequence_at(edges);
    bank = banks(bw);
    compare(where, "sel_a", sel_a, bank[1]);
    compare(where, "sel_b", sel_b, bank[0]);
    compare(where, "iso", iso, want[3]);
    compare(where, "neg_en", neg_en, want[2]);
    compare(where, "kick", kick, want[1]);
    compare(where, "osc_en", osc_en, want[0]);
    if (!want[0]) compare(where, "tout", tout, 1'b0);
  endfunction

  // one clock period, rising edge in the middle
  task automatic tick();
    #(Period / 2) clk = 1'b1;
    #(Period / 2) clk = 1'b0;
  endtask

  // checked half a period after each rising edge
  task automatic run(string where, int from, int to);
    for (int count = from + 1; count <= to; count++) begin
      tick();
      expect_outputs($sformatf("%s, edge %0d", where, count), count);
    end
  endtask

  task automatic hold_normal(string where, int edges);
    repeat (edges) begin
      tick();
      expect_outputs(where, 0);
    end
  endtask

  // The input that releases is set low and the other high, which alone must start nothing.
  task automatic arm(string where, bit by_reset);
    quiet = 1'b1;
    if (by_reset) begin
      rst_n = 1'b0;
      test  = 1'b1;
    end else begin
      test  = 1'b0;
      rst_n = 1'b1;
    end
    tick();
    expect_outputs({where, ", before the release"}, 0);
  endtask

  task automatic start(bit by_reset);
    quiet = 1'b0;
    if (by_reset) rst_n = 1'b1;
    else test = 1'b1;
  endtask

  task automatic clear(bit by_reset);
    quiet = 1'b1;
    if (by_reset) rst_n = 1'b0;
    else test = 1'b0;
  endtask

  // tout against the band's frequency over a number of its periods
  task automatic expect_oscillation(string where, int periods, bit clocked);
    realtime period;
    realtime measured;
    period = 1000.0 * TestRatio / cutoff_mhz(bw);
    rises = 0;
    if (clocked) repeat ($rtoi((periods + 1) * period / Period) + 1) tick();
    else #((periods + 1) * period);
    if (rises < periods) begin
      fail($sformatf("%s: tout rises %0d times in %0d periods", where, rises, periods + 1));
    end else begin
      measured = (last_rise - first_rise) / (rises - 1);
      if (measured < 0.999 * period || measured > 1.001 * period)
        fail($sformatf("%s: tout period %.3f ns, expected %.3f ns", where, measured, period));
    end
  endtask

  // every band, entered from test and from rst_n in turn
  task automatic band_case(logic [1:0] code);
    string where;
    bit by_reset;
    where = $sformatf("bw %0d", code);
    by_reset = code[0];
    bw = code;
    arm(where, by_reset);
    start(by_reset);
    run(where, 0, RunEdges + 2);
    expect_oscillation({where, ", clock running"}, 4, 1'b1);

    // the clock is needed only to enter test mode
    expect_oscillation({where, ", clock stopped"}, 4, 1'b0);
    expect_outputs({where, ", clock stopped"}, RunEdges);

    clear(1'b0);
    #1 expect_outputs({where, ", test low"}, 0);
    hold_normal({where, ", test low"}, 2 * RunEdges);
  endtask

  // a clear after a number of edges, then a fresh sequence from the first flop
  task automatic clear_case(int stage, bit by_reset, int clock);
    string where;
    where = $sformatf("%s low after %0d edges, clock %s", by_reset ? "rst_n" : "test", stage,
                      clock_name(clock));
    bw = (stage + clock) % 4;
    arm(where, by_reset);
    if (clock == StoppedHigh && stage == 0) #(Period / 2) clk = 1'b1;
    start(by_reset);
    if (clock == StoppedHigh && stage > 0) begin
      run(where, 0, stage - 1);
      #(Period / 2) clk = 1'b1;
      #(Period / 4) expect_outputs($sformatf("%s, edge %0d", where, stage), stage);
    end else begin
      run(where, 0, stage);
    end

    if (clock == Running) begin
      #(Period / 4) clear(by_reset);
      #1 expect_outputs({where, ", at once"}, 0);
      #(Period / 4 - 1) clk = 1'b1;
      #(Period / 2) clk = 1'b0;
      expect_outputs({where, ", next edge"}, 0);
    end else begin
      #(3 * Period) clear(by_reset);
      #1 expect_outputs({where, ", at once"}, 0);
      #(20 * Period) expect_outputs({where, ", clock stopped"}, 0);
      if (clk) #(Period / 2) clk = 1'b0;
    end
    hold_normal({where, ", held"}, 2 * RunEdges);

    start(by_reset);
    run({where, ", again"}, 0, RunEdges + 1);
    clear(1'b0);
    #1 expect_outputs({where, ", again, test low"}, 0);
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    clk = 1'b0;
    rst_n = 1'b0;
    test = 1'b0;
    bw = 2'd0;
    quiet = 1'b1;

    // power-up with no clock
    #1 expect_outputs("power-up", 0);
    for (int code = 0; code < 4; code++) begin
      #(5 * Period) bw = code;
      #1 expect_outputs($sformatf("power-up, bw %0d", code), 0);
    end
    rst_n = 1'b1;
    #(10 * Period) expect_outputs("power-up, rst_n high alone", 0);
    rst_n = 1'b0;
    test  = 1'b1;
    #(10 * Period) expect_outputs("power-up, test high alone", 0);

    // one of the two high, clock running
    hold_normal("test high alone", 2 * RunEdges);
    test  = 1'b0;
    rst_n = 1'b1;
    hold_normal("rst_n high alone", 2 * RunEdges);

    for (int code = 0; code < 4; code++) band_case(code);

    for (int stage = 0; stage <= RunEdges + 2; stage++)
      for (int by_reset = 0; by_reset < 2; by_reset++)
        for (int clock = Running; clock <= StoppedHigh; clock++) clear_case(stage, by_reset, clock);

    done("aaf_ctrl_tb");
    $finish(0);
  end

  initial begin
    #(Limit);
    $fatal(1, "aaf_ctrl_tb: no end within %0t", Limit);
  end

endmodule
