// Report lines counted by run_reset.sh.
`define REPORT_OUTPUT(name, value) \
  begin \
    $display("reset_output %s %b", name, value); \
    reported = reported + 1; \
  end
