// Self-trim of the cut-off. A rising edge of cal, with rst_n high and test low, runs the test-mode
// oscillator through the sequencer and searches each band's 7-bit capacitor code in turn (7.5, 8.0,
// then 8.5 MHz) by successive approximation from the MSB. Each trial code settles for 32
// oscillator periods, and then the clk cycles over 256 periods are counted and compared with the
// band's target count, so a higher code (more capacitance, a higher count) is kept only while the
// count stays within half a code step above the target. A count outside its window, a timeout,
// test raised or rst_n low ends the trim with every code at mid-scale and trimmed low.
module aaf_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] bw,
    input  logic       test,
    input  logic       cal,
    input  logic       osc,
    input  logic       osc_en,
    output logic       trim_run,
    output logic [1:0] band,
    output logic [6:0] code,
    output logic       trimmed
);

  // count and search constants
  localparam int Periods = 256;
  localparam int SettlePeriods = 32;
  localparam real ClockHz = 20.0e6;
  localparam real TestRatio = 1.9374;

  // Half the count step of one code at mid-scale. The step is 4.79 counts in every band, because
  // a band's target count and its node both scale with 1/f of the band while the trim unit is the
  // same. Adding it to the target rounds the search to the nearest code instead of truncating it.
  localparam real HalfStep = 2.4;

  localparam real CycleHz = Periods * ClockHz * TestRatio;
  localparam real Target75 = CycleHz / 7.5e6;
  localparam real Target80 = CycleHz / 8.0e6;
  localparam real Target85 = CycleHz / 8.5e6;

  // keep a trial bit at or below Keep, fail below Low, stop the count at Limit
  localparam int Keep75 = int'($floor(Target75 + HalfStep));
  localparam int Keep80 = int'($floor(Target80 + HalfStep));
  localparam int Keep85 = int'($floor(Target85 + HalfStep));
  localparam int Low75 = int'($ceil(Target75 / 1.25));
  localparam int Low80 = int'($ceil(Target80 / 1.25));
  localparam int Low85 = int'($ceil(Target85 / 1.25));
  localparam int Limit75 = int'($ceil(Target75 / 0.75));
  localparam int Limit80 = int'($ceil(Target80 / 0.75));
  localparam int Limit85 = int'($ceil(Target85 / 0.75));

  // The settling timeout is twice the 32 periods at the slowest oscillation that any window
  // allows, so it also covers the oscillator's start after the kick.
  localparam int SettleLimit = 2 * Limit75 * SettlePeriods / Periods;

  localparam int CountBits = $clog2(Limit75 + 1);
  localparam logic [6:0] MidScale = 7'd64;
  localparam logic [1:0] LastBand = 2'd2;

  typedef enum logic [1:0] {
    Idle,
    Start,
    Settle,
    Measure
  } state_t;

  // synchronisers
  logic [1:0] cal_sync;
  logic       cal_last;
  logic [1:0] test_sync;
  logic [1:0] osc_sync;
  logic       osc_last;

  // cal resets high, so a cal held high through the reset starts nothing
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_sync <= '1;
      cal_last <= 1'b1;
    end else begin
      cal_sync <= {cal_sync[0], cal};
      cal_last <= cal_sync[1];
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      test_sync <= '0;
      osc_sync  <= '0;
      osc_last  <= 1'b0;
    end else begin
      test_sync <= {test_sync[0], test};
      osc_sync  <= {osc_sync[0], osc};
      osc_last  <= osc_sync[1];
    end

  logic cal_rise;
  logic osc_rise;
  assign cal_rise = cal_sync[1] & !cal_last;
  assign osc_rise = osc_sync[1] & !osc_last;

  // search state
  state_t state;
  logic [1:0] trim_band;
  logic [2:0] bit_index;
  logic [CountBits-1:0] cycles;
  logic [7:0] edges;
  logic [6:0] code_75;
  logic [6:0] code_80;
  logic [6:0] code_85;

  // constants of the band under trim
  logic [CountBits-1:0] keep;
  logic [CountBits-1:0] low;
  logic [CountBits-1:0] limit;

  always_comb
    case (trim_band)
      2'd0: begin
        keep  = CountBits'(Keep75);
        low   = CountBits'(Low75);
        limit = CountBits'(Limit75);
      end
      2'd1: begin
        keep  = CountBits'(Keep80);
        low   = CountBits'(Low80);
        limit = CountBits'(Limit80);
      end
      default: begin
        keep  = CountBits'(Keep85);
        low   = CountBits'(Low85);
        limit = CountBits'(Limit85);
      end
    endcase

  // the band's code after a count: the trial bit decided, the next one set
  logic [6:0] trial;
  logic [6:0] decided;

  always_comb begin
    case (trim_band)
      2'd0:    trial = code_75;
      2'd1:    trial = code_80;
      default: trial = code_85;
    endcase
    decided = trial;
    if (cycles > keep) decided[bit_index] = 1'b0;
    if (bit_index != 3'd0) decided[bit_index-1'b1] = 1'b1;
  end

  logic settled;
  logic counted;
  assign settled = osc_rise && edges == 8'(SettlePeriods - 1);
  assign counted = osc_rise && edges == 8'(Periods - 1);

  // The count is the number of clk edges from the rising oscillator edge that ends the settling
  // to the 256th after it, so cycles starts at 1 on that edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= Idle;
      trim_run  <= 1'b0;
      trimmed   <= 1'b0;
      trim_band <= '0;
      bit_index <= '0;
      cycles    <= '0;
      edges     <= '0;
      code_75   <= MidScale;
      code_80   <= MidScale;
      code_85   <= MidScale;
    end else begin
      if (state != Idle) cycles <= cycles + 1'b1;
      if (osc_rise && (state == Settle || state == Measure)) edges <= edges + 1'b1;

      case (state)
        Idle:
          if (cal_rise && !test_sync[1]) begin
            state     <= Start;
            trim_run  <= 1'b1;
            trimmed   <= 1'b0;
            trim_band <= '0;
            bit_index <= 3'd6;
            cycles    <= '0;
            code_75   <= MidScale;
            code_80   <= MidScale;
            code_85   <= MidScale;
          end

        Start:
          if (osc_en) begin
            state  <= Settle;
            cycles <= '0;
            edges  <= '0;
          end

        Settle:
          if (settled) begin
            state  <= Measure;
            cycles <= CountBits'(1);
            edges  <= '0;
          end

        Measure:
          if (counted && cycles != limit) begin
            case (trim_band)
              2'd0:    code_75 <= decided;
              2'd1:    code_80 <= decided;
              default: code_85 <= decided;
            endcase
            state  <= Settle;
            cycles <= '0;
            edges  <= '0;

            // next trial bit, next band, or done
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 1'b1;
            end else if (trim_band != LastBand) begin
              trim_band <= trim_band + 1'b1;
              bit_index <= 3'd6;
            end else begin
              state    <= Idle;
              trim_run <= 1'b0;
              trimmed  <= 1'b1;
            end
          end
      endcase

      // Failures and test override the step above. Clearing trim_run lets the sequencer turn
      // the negative-resistance cell off before the isolation switches open.
      if (state != Idle &&
          (test_sync[1] ||
           (state == Start && !osc_en && cycles == CountBits'(SettleLimit)) ||
           (state == Settle && !settled && cycles == CountBits'(SettleLimit)) ||
           (state == Measure && cycles == limit) ||
           (state == Measure && counted && cycles < low))) begin
        state    <= Idle;
        trim_run <= 1'b0;
        trimmed  <= 1'b0;
        code_75  <= MidScale;
        code_80  <= MidScale;
        code_85  <= MidScale;
      end
    end

  // The band under trim replaces bw while trim_run is high. While the select is steady, each code
  // bit follows its own flop, so a search step moves only the bits that it changes. The select
  // moves only with bw, which changes only while the filter is idle, or as a trim starts or ends.
  // It needs no clock, so a bw change selects its band's code at once.
  always_comb begin
    band = trim_run ? trim_band : bw;
    case (band)
      2'd0:    code = code_75;
      2'd1:    code = code_80;
      default: code = code_85;
    endcase
  end

endmodule
