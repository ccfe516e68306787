// check.svh: counted checks for the unit benches of the logic (tests/test_rtl.py reads the lines).
// Every check prints one line "CHECK ok|FAIL <what>"; done() prints "DONE checks=<n> failures=<m>"
// and ends the run with $finish (exit 0) or $fatal (exit 1) when a check failed. A bench that
// stops before done() has printed no DONE line, which the test takes as a failure.
int n_checks = 0;
int n_failures = 0;

task automatic check(input bit ok, input string what);
  n_checks++;
  if (ok) $display("CHECK ok %s", what);
  else begin
    n_failures++;
    $display("CHECK FAIL %s", what);
  end
endtask

task automatic done();
  $display("DONE checks=%0d failures=%0d", n_checks, n_failures);
  if (n_failures != 0) $fatal(1, "%0d of %0d checks failed", n_failures, n_checks);
  $finish;
endtask
