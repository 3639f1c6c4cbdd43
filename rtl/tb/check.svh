  // one checked figure: "ok" or "MISS" with its detail; a miss counts in failures
  task automatic check(input bit pass, input string name, input string detail);
    if (pass) $display("ok    %s  %s", name, detail);
    else begin
      failures++;
      $display("MISS  %s  %s", name, detail);
    end
  endtask
