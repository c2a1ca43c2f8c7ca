`timescale 1ns/1ps
// Self-checking testbench of aaf_ctrl on the analog model: the sequencer clocked at 50 MHz, then
// the self-trim at 20 MHz
module aaf_ctrl_tb;
  import aaf_check::*;

  localparam realtime Period = 20ns;
  localparam realtime Limit = 30ms;
  localparam int SyncEdges = 2;
  localparam int IsolateCycles = 4;
  localparam int KickCycles = 2;
  localparam int CellEdges = SyncEdges + IsolateCycles;
  localparam int RunEdges = CellEdges + KickCycles;
  localparam real TestRatio = 1.9374;
  localparam logic [6:0] MidScale = 7'd64;

  localparam int Running = 0;
  localparam int StoppedLow = 1;
  localparam int StoppedHigh = 2;

  logic clk;
  logic rst_n;
  logic test;
  logic [1:0] bw;
  logic cal;
  wire sel_a, sel_b, iso, neg_en, kick, osc_en, tout, trimmed;
  wire [6:0] code;

  // the down shifter passes tout to osc
  wire osc = tout;

  aaf_ctrl dut (.*);

  aaf_analog analog (
      .sel_a(sel_a),
      .sel_b(sel_b),
      .code(code),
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

  // band table: banks {a, b} and cut-off of each bw setting
  function automatic logic [1:0] banks(logic [1:0] setting);
    case (setting)
      2'd0:    return 2'b11;
      2'd1:    return 2'b10;
      default: return 2'b00;
    endcase
  endfunction

  function automatic real cutoff_mhz(logic [1:0] setting);
    case (setting)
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

  function automatic void compare_code(string where, logic [6:0] want);
    if (code !== want) fail($sformatf("%s: code is %0d (%b), expected %0d", where, code, code, want));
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
    compare_code(where, MidScale);
    compare(where, "trimmed", trimmed, 1'b0);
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

  // tout against the model's frequency in the band of bw at a code, over a number of its periods
  task automatic expect_oscillation(string where, int periods, bit clocked,
                                    logic [6:0] trim = MidScale);
    realtime period;
    realtime measured;
    period = 1000.0 / analog.osc_mhz(cutoff_mhz(bw), trim);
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
  task automatic band_case(logic [1:0] setting);
    string where;
    bit by_reset;
    where = $sformatf("bw %0d", setting);
    by_reset = setting[0];
    bw = setting;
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

  // Self-trim cases, clocked at 20 MHz or 20% off

  localparam realtime TrimPeriod = 50ns;
  localparam real TrimClockMhz = 20.0;
  localparam int Periods = 256;
  localparam int SettlePeriods = 32;
  localparam real HalfStep = 2.4;
  localparam realtime TrimLimit = 2.5ms;

  // Worst residual of the rounding rule below against the frequency that the clock sets: 0.36%,
  // at the smallest node scale in the 7.5 MHz band, where a code step is 6.2 counts while the
  // half step added is the 2.4 of mid-scale, plus a count of resolution.
  localparam real ResidualLimit = 0.004;

  // A passing trim takes 288 oscillator periods at each trial code, 32 to settle and 256 counted,
  // and the oscillator's start of well under a microsecond.
  localparam real TimeTolerance = 0.005;

  bit clock_free;
  realtime free_period = TrimPeriod;
  logic [2:0][6:0] held;
  int osc_en_falls;
  realtime trimmed_rose;

  always begin
    wait (clock_free);
    #(free_period / 2) clk = 1'b1;
    #(free_period / 2) clk = 1'b0;
  end

  always @(negedge osc_en) osc_en_falls++;
  always @(posedge trimmed) trimmed_rose = $realtime;

  task automatic start_clock(real clock_error);
    free_period = TrimPeriod / (1.0 + clock_error);
    clock_free = 1'b1;
    #(10 * free_period);
  endtask

  task automatic stop_clock();
    clock_free = 1'b0;
    #(2 * free_period);
  endtask

  function automatic real target_count(real fc);
    return Periods * TrimClockMhz * TestRatio / fc;
  endfunction

  function automatic real model_count(real fc, int trim, real clock_mhz);
    return Periods * clock_mhz / analog.osc_mhz(fc, trim);
  endfunction

  // Rounding rule: a trial bit is kept when its count is at most the target count plus half a
  // step, and a count reads its real value rounded up or down. So the search must end at a code
  // whose count can read at or below that limit, and whose next code's count can read above it.
  function automatic bit rounded(real fc, int trim, real clock_mhz);
    int keep;
    keep = $rtoi($floor(target_count(fc) + HalfStep));
    return (trim == 0 || model_count(fc, trim, clock_mhz) < keep + 1) &&
           (trim == 127 || model_count(fc, trim + 1, clock_mhz) > keep);
  endfunction

  function automatic real residual(real fc, int trim, real clock_mhz);
    return analog.osc_mhz(fc, trim) * TestRatio / fc * TrimClockMhz / clock_mhz - 1.0;
  endfunction

  // trial k of a band is the final code's bits above k, with bit k set
  function automatic real trim_us(logic [2:0][6:0] codes);
    real total = 0.0;
    int trial;
    for (int band = 0; band < 3; band++)
      for (int k = 6; k >= 0; k--) begin
        trial = (codes[band] >> (k + 1) << (k + 1)) | (1 << k);
        total += (SettlePeriods + Periods) / analog.osc_mhz(cutoff_mhz(band), trial);
      end
    return total;
  endfunction

  function automatic void expect_idle(string where);
    compare(where, "iso", iso, 1'b0);
    compare(where, "neg_en", neg_en, 1'b0);
    compare(where, "kick", kick, 1'b0);
    compare(where, "osc_en", osc_en, 1'b0);
  endfunction

  // Every bw setting with the clock stopped: the band select and the code of its band
  task automatic expect_codes(string where, logic [2:0][6:0] want);
    logic [1:0] bank;
    for (int setting = 0; setting < 4; setting++) begin
      bw = setting;
      #1 bank = banks(bw);
      compare($sformatf("%s, bw %0d", where, setting), "sel_a", sel_a, bank[1]);
      compare($sformatf("%s, bw %0d", where, setting), "sel_b", sel_b, bank[0]);
      compare_code($sformatf("%s, bw %0d", where, setting), want[setting == 3 ? 2 : setting]);
    end
  endtask

  // cal raised until the oscillator runs, then the wait for the end of the trim. With disturb set,
  // cal pulses again and bw changes halfway, and neither may change the trim.
  task automatic run_trim(string where, bit disturb, output realtime took);
    realtime began;
    bit ended;
    cal = 1'b1;
    began = $realtime;
    ended = 1'b0;
    fork : watch
      begin
        wait (osc_en === 1'b1);
        compare({where, ", oscillator on"}, "trimmed", trimmed, 1'b0);
        cal = 1'b0;
        wait (osc_en === 1'b0);
        ended = 1'b1;
      end
      begin
        if (disturb) begin
          #(TrimLimit / 4) cal = 1'b1;
          bw = bw + 2'd1;
          #(1us) cal = 1'b0;
        end
        #(TrimLimit);
      end
    join_any
    disable watch;
    cal  = 1'b0;
    took = $realtime - began;
    if (!ended) fail($sformatf("%s: no end of the trim within %0t", where, TrimLimit));
  endtask

  // One cal at a clock error. A trim that passes must reach the rounded code of every band in the
  // time of its trials, and one that fails must end at mid-scale within the times given, which
  // place the failure in its band and step.
  task automatic trim_case(string where, real error_75, real error_80, real error_85,
                           real clock_error, bit passes, realtime fails_from = 0,
                           realtime fails_by = 0, bit disturb = 1'b0);
    real clock_mhz;
    realtime began;
    realtime took;
    real fc;
    clock_mhz = TrimClockMhz * (1.0 + clock_error);
    analog.detune(error_75, error_80, error_85);
    quiet = 1'b0;
    start_clock(clock_error);
    began = $realtime;
    run_trim(where, disturb, took);
    quiet = 1'b1;
    stop_clock();
    expect_idle({where, ", after"});
    compare({where, ", after"}, "trimmed", trimmed, passes);

    if (!passes) begin
      expect_codes({where, ", failed"}, {3{MidScale}});
      if (took < fails_from || took > fails_by)
        fail($sformatf("%s: failed after %0t, expected from %0t to %0t", where, took, fails_from,
                       fails_by));
      return;
    end

    for (int band = 0; band < 3; band++) begin
      bw = band;
      #1 held[band] = code;
      fc = cutoff_mhz(band);
      if (!rounded(fc, code, clock_mhz))
        fail($sformatf("%s: %.1f MHz band trimmed to code %0d, counts %.1f and %.1f at codes %0d and %0d, limit %.1f",
                       where, fc, code, model_count(fc, code, clock_mhz),
                       model_count(fc, code + 1, clock_mhz), code, code + 1,
                       target_count(fc) + HalfStep));
      if ($abs(residual(fc, code, clock_mhz)) > ResidualLimit)
        fail($sformatf("%s: %.1f MHz band at code %0d is %.3f%% off", where, fc, code,
                       100.0 * residual(fc, code, clock_mhz)));
    end
    expect_codes({where, ", held"}, held);
    if (trimmed_rose != began + took)
      fail($sformatf("%s: trimmed rose at %0t, the oscillator stopped at %0t", where, trimmed_rose,
                     began + took));
    if ($abs(took / 1us / trim_us(held) - 1.0) > TimeTolerance)
      fail($sformatf("%s: trim took %0t, expected %.1f us", where, took, trim_us(held)));
  endtask

  // rst_n low in the 8.0 MHz band returns every code to mid-scale at once, without a clock
  task automatic reset_during_trim();
    string where = "rst_n low during a trim";
    analog.detune(0.10, -0.10, 0.05);
    bw = 2'd3;
    quiet = 1'b0;
    start_clock(0.0);
    cal = 1'b1;
    fork : watch
      begin
        wait (osc_en === 1'b1);
        cal = 1'b0;
        compare({where, ", oscillator on"}, "trimmed", trimmed, 1'b0);
        wait (sel_a === 1'b1 && sel_b === 1'b0);
        #(100us) rst_n = 1'b0;
      end
      #(TrimLimit) fail({where, ": the 8.0 MHz band is never trimmed"});
    join_any
    disable watch;
    cal = 1'b0;
    rst_n = 1'b0;
    #1 expect_idle({where, ", at once"});
    compare({where, ", at once"}, "trimmed", trimmed, 1'b0);
    compare_code({where, ", at once"}, MidScale);
    quiet = 1'b1;
    stop_clock();
    expect_codes({where, ", clock stopped"}, {3{MidScale}});

    // a cal held high through the release has no rising edge and starts nothing
    cal = 1'b1;
    start_clock(0.0);
    rst_n = 1'b1;
    repeat (100) @(posedge clk);
    #1 expect_idle({where, ", released with cal high"});
    cal = 1'b0;
    repeat (100) @(posedge clk);
    #1 expect_idle({where, ", cal low"});
    compare({where, ", cal low"}, "trimmed", trimmed, 1'b0);
    stop_clock();
  endtask

  // test raised in the 8.5 MHz band ends the trim, and test mode runs on at mid-scale in bw's band
  task automatic test_during_trim();
    string where = "test high during a trim";
    int falls;
    analog.detune(-0.10, 0.10, -0.05);
    bw = 2'd0;
    quiet = 1'b0;
    start_clock(0.0);
    cal = 1'b1;
    fork : watch
      begin
        wait (osc_en === 1'b1);
        cal = 1'b0;
        wait (sel_a === 1'b0 && sel_b === 1'b0);
        #(50us) test = 1'b1;
      end
      #(TrimLimit) fail({where, ": the 8.5 MHz band is never trimmed"});
    join_any
    disable watch;
    cal = 1'b0;
    test = 1'b1;
    falls = osc_en_falls;
    repeat (4) @(posedge clk);
    #1 compare_code({where, ", four cycles on"}, MidScale);
    compare({where, ", four cycles on"}, "trimmed", trimmed, 1'b0);
    compare({where, ", four cycles on"}, "sel_a", sel_a, 1'b1);
    compare({where, ", four cycles on"}, "sel_b", sel_b, 1'b1);
    #(2us) expect_oscillation({where, ", test mode"}, 16, 1'b0, MidScale);
    if (osc_en_falls != falls) fail({where, ": the oscillator stopped between the trim and test mode"});
    compare({where, ", test mode"}, "osc_en", osc_en, 1'b1);

    test = 1'b0;
    quiet = 1'b1;
    #1 expect_idle({where, ", test low"});
    stop_clock();
    expect_codes({where, ", after"}, {3{MidScale}});
  endtask

  // Test mode after a passing trim runs at the held code, and cal is ignored in it, also when it
  // is still high as test falls
  task automatic cal_in_test_mode();
    string where = "cal in test mode";
    int falls;
    bw = 2'd2;
    quiet = 1'b0;
    start_clock(0.0);
    test = 1'b1;
    fork : watch
      wait (osc_en === 1'b1);
      #(10us) fail({where, ": test mode does not start"});
    join_any
    disable watch;
    falls = osc_en_falls;
    #(2us) compare_code({where, ", test mode"}, held[2]);
    expect_oscillation({where, ", trimmed code"}, 16, 1'b0, held[2]);

    cal = 1'b1;
    #(5us) cal = 1'b0;
    #(100us) compare_code({where, ", cal pulsed"}, held[2]);
    compare({where, ", cal pulsed"}, "trimmed", trimmed, 1'b1);
    if (osc_en_falls != falls) fail({where, ": the oscillator stopped on cal"});

    cal = 1'b1;
    #(5us) test = 1'b0;
    quiet = 1'b1;
    #1 expect_idle({where, ", test low"});
    #(100us) expect_idle({where, ", test low with cal high"});
    compare({where, ", test low with cal high"}, "trimmed", trimmed, 1'b1);
    cal = 1'b0;
    stop_clock();
    expect_codes({where, ", after"}, held);
  endtask

  task automatic trim_cases();
    // Every untrimmed error once in every band, unequal across the bands and rising or falling
    // with the band, from a different bw setting each time. Cal pulses again and bw changes
    // during the third.
    bw = 2'd0;
    trim_case("errors -22, -10, 0%", -0.22, -0.10, 0.0, 0.0, 1'b1);
    bw = 2'd1;
    trim_case("errors 22, 10, -22%", 0.22, 0.10, -0.22, 0.0, 1'b1);
    bw = 2'd2;
    trim_case("errors 0, 22, 10%", 0.0, 0.22, 0.10, 0.0, 1'b1, 0, 0, 1'b1);
    bw = 2'd3;
    trim_case("errors -10, 0, 22%", -0.10, 0.0, 0.22, 0.0, 1'b1);
    bw = 2'd0;
    trim_case("errors 10, -22, -10%", 0.10, -0.22, -0.10, 0.0, 1'b1);

    // The clock is the reference. 20% fast, the filter is trimmed 20% high with trimmed high,
    // since every count stays inside its window. 20% slow with the filter 10% slow, the same
    // 20% low. 20% slow with the filter 10% fast, the first count reads below its window, and 20%
    // fast with the filter 15% slow it passes the window's end, and either fails.
    trim_case("clk 20% fast", 0.0, 0.0, 0.0, 0.2, 1'b1);
    trim_case("clk 20% slow, filter 10% slow", -0.10, -0.10, -0.10, -0.2, 1'b1);

    // A failure's time is worked out from the model's frequencies: the bands before it at their
    // trial codes, then 288 periods for a count below its window, or 32 periods and the count's
    // limit for a timeout. The times given allow 1% less and 1% plus 2 us more, short of the
    // next step.
    trim_case("clk 20% slow, filter 10% fast", 0.10, 0.10, 0.10, -0.2, 1'b0, 67us, 70us);
    trim_case("clk 20% fast, filter 15% slow", -0.15, -0.15, -0.15, 0.2, 1'b0, 82us, 86us);

    // each band's window, its first count 2.5% beyond either end
    trim_case("7.5 MHz band 28% fast", 0.28, 0.0, 0.0, 0.0, 1'b0, 57us, 61us);
    trim_case("7.5 MHz band 27% slow", -0.27, 0.0, 0.0, 0.0, 1'b0, 98us, 103us);
    trim_case("8.0 MHz band 28% fast", 0.0, 0.28, 0.0, 0.0, 1'b0, 586us, 600us);
    trim_case("8.0 MHz band 27% slow", 0.0, -0.27, 0.0, 0.0, 1'b0, 624us, 640us);
    trim_case("8.5 MHz band 28% fast", 0.0, 0.0, 0.28, 0.0, 1'b0, 1083us, 1107us);
    trim_case("8.5 MHz band 27% slow", 0.0, 0.0, -0.27, 0.0, 1'b0, 1119us, 1144us);

    // no oscillator edge, so the settling's timeout of 441 cycles after the start ends it
    analog.dead = 1'b1;
    trim_case("oscillator never starts", 0.0, 0.0, 0.0, 0.0, 1'b0, 22us, 24us);
    analog.dead = 1'b0;

    // a passing trim before each of the cases that follow it
    trim_case("before rst_n", 0.05, -0.05, 0.15, 0.0, 1'b1);
    reset_during_trim();
    trim_case("before test", -0.05, 0.05, -0.15, 0.0, 1'b1);
    test_during_trim();
    trim_case("before test mode", 0.15, -0.15, 0.05, 0.0, 1'b1);
    cal_in_test_mode();
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    clk = 1'b0;
    rst_n = 1'b0;
    test = 1'b0;
    bw = 2'd0;
    cal = 1'b0;
    quiet = 1'b1;

    // power-up with no clock
    #1 expect_outputs("power-up", 0);
    for (int setting = 0; setting < 4; setting++) begin
      #(5 * Period) bw = setting;
      #1 expect_outputs($sformatf("power-up, bw %0d", setting), 0);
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

    for (int setting = 0; setting < 4; setting++) band_case(setting);

    for (int stage = 0; stage <= RunEdges + 2; stage++)
      for (int by_reset = 0; by_reset < 2; by_reset++)
        for (int clock = Running; clock <= StoppedHigh; clock++) clear_case(stage, by_reset, clock);

    rst_n = 1'b1;
    test = 1'b0;
    trim_cases();

    done("aaf_ctrl_tb");
    $finish(0);
  end

  initial begin
    #(Limit);
    $fatal(1, "aaf_ctrl_tb: no end within %0t", Limit);
  end

endmodule
