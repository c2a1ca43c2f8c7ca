`timescale 1ns/1ps
// Reset test of aaf_ctrl: no output may be unknown from the reset on
module aaf_ctrl_reset_tb;
  import aaf_check::*;

  localparam int Lanes = 6;
  localparam int Steps = 2000;
  localparam realtime Limit = 10ms;

  bit [Lanes-1:0] finished;

  for (genvar lane = 0; lane < Lanes; lane++) begin : lanes
    aaf_reset_lane #(.Lane(lane), .Steps(Steps)) stimulus (.finished(finished[lane]));
  end

  initial begin
    $timeformat(-9, 3, " ns", 0);
    wait (&finished);
    done("aaf_ctrl_reset_tb");
    $finish(0);
  end

  initial begin
    #(Limit);
    $fatal(1, "aaf_ctrl_reset_tb: no end within %0t", Limit);
  end

endmodule

// One copy of aaf_ctrl from its own power-up, reset by rst_n with test low in lanes 0 to 2 and
// high in 3 to 5, and the clock held low, held high or unknown until the reset is in. test low no
// longer clears the logic, because a trim runs with test low.
module aaf_reset_lane #(
    parameter int Lane = 0,
    parameter int Steps = 1000
) (
    output bit finished
);
  import aaf_check::*;

  localparam realtime Period = 20ns;

  // The check is armed 1 ps after the reset input falls, once the zero-delay events of that
  // instant have run. From then on every change of an output is checked as it happens.
  localparam realtime Settle = 1ps;

  logic clk;
  logic rst_n;
  logic test;
  logic [1:0] bw;
  logic cal;
  logic osc;
  wire sel_a, sel_b, iso, neg_en, kick, osc_en, trimmed;
  wire [6:0] code;

  aaf_ctrl dut (.*);

  // continuous check, one report for each spell of unknown outputs
  bit armed;
  bit was_unknown;
  wire [13:0] outputs = {sel_a, sel_b, iso, neg_en, kick, osc_en, code, trimmed};

  always @(outputs, armed) begin
    if (armed && unknown(outputs) && !was_unknown)
      fail($sformatf({"lane %0d: unknown output, {sel_a, sel_b, iso, neg_en, kick, osc_en, ",
                      "code, trimmed} %b"}, Lane, outputs));
    was_unknown = armed && unknown(outputs);
  end

  // separate seeds, so the clock, the oscillation and the inputs do not steer each other's draws
  int clock_seed = 100 + Lane;
  int input_seed = 200 + Lane;
  int osc_seed = 300 + Lane;

  function automatic int clock_draw(int count);
    return $unsigned($random(clock_seed)) % count;
  endfunction

  function automatic int input_draw(int count);
    return $unsigned($random(input_seed)) % count;
  endfunction

  function automatic int osc_draw(int count);
    return $unsigned($random(osc_seed)) % count;
  endfunction

  // clock: bursts at 50 MHz and stops of any length
  initial begin
    case (Lane % 3)
      0:       clk = 1'b0;
      1:       clk = 1'b1;
      default: clk = 1'bx;
    endcase
    wait (armed);
    #20 if (clk === 1'bx) clk = 1'b0;
    forever begin
      if (clock_draw(4) == 0) #(1 + clock_draw(300));
      else repeat (1 + clock_draw(40)) #(Period / 2) clk = !clk;
    end
  end

  // oscillation at 2.5 to 10 MHz while osc_en is high, as the down shifter passes it
  initial begin
    osc = 1'bx;
    wait (armed);
    osc = 1'b0;
    forever begin
      wait (osc_en === 1'b1);
      while (osc_en === 1'b1) #(50 + osc_draw(150)) osc = !osc;
      osc = 1'b0;
    end
  end

  // Inputs: unknown until the lane's reset, then changes on the clock's own 1 ns grid, so some
  // land on clock edges. bw changes only while rst_n or test is low.
  initial begin
    rst_n = 1'bx;
    test  = 1'bx;
    bw    = 2'bx;
    cal   = 1'bx;
    #(7 * Lane);
    rst_n = 1'b0;
    test  = Lane >= 3;
    bw    = Lane % 4;
    cal   = Lane % 2;
    #(Settle) armed = 1'b1;

    #20 rst_n = 1'b1;

    repeat (Steps) begin
      #(input_draw(60));
      case (input_draw(6))
        0: rst_n = !rst_n;
        1: test = !test;
        2: begin
          rst_n = 1'b1;
          test  = 1'b1;
          #(input_draw(400));
        end
        3: if (!(rst_n && test)) bw = input_draw(4);
        4: begin
          cal = !cal;

          // now and then a spell long enough for a trim to reach its counts
          if (input_draw(8) == 0) begin
            rst_n = 1'b1;
            test  = 1'b0;
            #(5000 + input_draw(20000));
          end
        end
        default: begin
          rst_n = input_draw(2);
          test  = input_draw(2);
        end
      endcase
    end
    finished = 1'b1;
  end

endmodule
