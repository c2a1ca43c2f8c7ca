`timescale 1ns/1ps
// Failure count and report lines of the logic testbenches, read by run.sh
package aaf_check;

  int failures = 0;

  function automatic void fail(string what);
    failures++;
    $display("FAIL %0t: %s", $realtime, what);
  endfunction

  // $isunknown on a concatenation can read 1 in Icarus 13 with every bit known, so we reduce
  // the value instead
  function automatic bit unknown(logic [15:0] value);
    return ^value === 1'bx;
  endfunction

  function automatic void done(string bench);
    $display("DONE %s failures %0d", bench, failures);
  endfunction

endpackage
