// Checks whose miss is listed in signoff/pending: a miss is printed as MISS
// with its key there and counted apart, so it does not fail the run

    int listed = 0;

    task automatic check_listed(input string name, input bit ok, input string key);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            listed++;
            $display("MISS %s (listed in signoff/pending as %s)", name, key);
        end
    endtask
