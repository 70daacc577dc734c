// The unit benches' checks: a count of checks and of failures, a line a failure, and the end
// of a bench: "failures = N" (the figure the Makefile reads) and a summary line.
  int failures = 0, checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // extra: failures not counted by check (1 for a bench stopped by its time-out)
  task automatic report(input string name, input int extra);
    $display("failures = %0d", failures + extra);
    $display("%s: %0d passed, %0d failed", name, checks - failures, failures + extra);
    $finish;
  endtask
