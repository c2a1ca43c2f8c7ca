// Trim bench's harness: aaf_ctrl against an oscillator that follows a table of periods
module trim_tb;
  timeunit 1ns;
  timeprecision 1fs;

  localparam realtime Period = 50ns;
  localparam realtime Limit = 10ms;
  localparam int Bands = 3;
  localparam int Codes = 128;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  logic cal = 1'b0;
  logic osc = 1'b0;
  logic [1:0] bw = 2'd0;
  wire sel_a, sel_b, iso, neg_en, kick, osc_en, trimmed;
  wire [6:0] code;

  aaf_ctrl dut (.*);

  always #(Period / 2) clk = !clk;

  real period_ns[Bands*Codes];

  // band index from the bank selects: 7.5, 8.0 and 8.5 MHz, or -1 for none
  function automatic int band_index();
    case ({sel_a, sel_b})
      2'b11:   return 0;
      2'b10:   return 1;
      2'b00:   return 2;
      default: return -1;
    endcase
  endfunction

  function automatic bit running();
    return osc_en === 1'b1 && iso === 1'b1 && neg_en === 1'b1;
  endfunction

  // oscillator, low whenever the sequencer has it off
  always begin
    if (running()) begin
      if (band_index() < 0 || $isunknown(code)) begin
        $display("error: the oscillator runs with bank selects %b%b and code %b", sel_a, sel_b, code);
        $finish;
      end
      #(period_ns[band_index()*Codes+code] / 2) osc = running() ? !osc : 1'b0;
    end else begin
      osc = 1'b0;
      @(osc_en or iso or neg_en);
    end
  end

  // each band and code that the oscillator runs at, once on entry
  int last_band = -1;
  int last_code = -1;
  always @(posedge osc)
    if (band_index() != last_band || code != last_code) begin
      last_band = band_index();
      last_code = code;
      $display("visit %0d %0d", last_band, last_code);
    end

  // table: +table=FILE, one period in ns a line, band by band and code by code
  initial begin
    string path;
    int file;
    if (!$value$plusargs("table=%s", path)) begin
      $display("error: no +table=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: can't open %s", path);
      $finish;
    end
    for (int index = 0; index < Bands * Codes; index++)
      if ($fscanf(file, "%f", period_ns[index]) != 1 || period_ns[index] <= 0.0) begin
        $display("error: %s holds no positive period at line %0d", path, index + 1);
        $finish;
      end
    $fclose(file);
  end

  // reset, one cal, then each band's code
  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    cal = 1'b1;
    fork
      wait (trimmed === 1'b1);
      #Limit;
    join_any
    disable fork;
    cal = 1'b0;

    for (int band = 0; band < Bands; band++) begin
      bw = 2'(band);
      repeat (2) @(negedge clk);
      $display("code %0d %0d", band, code);
    end
    $display("trimmed %0d", trimmed);
    $display("done");
    $finish;
  end

endmodule
