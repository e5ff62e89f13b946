// Pass and fail counting for the logic testbenches

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask
