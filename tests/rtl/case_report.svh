// Case bookkeeping shared by the testbenches, included inside each testbench module

string case_name;
int    case_errors;
int    passed = 0;
int    failed = 0;
int    missed = 0;

task automatic start_case(input string name);
    case_name   = name;
    case_errors = 0;
endtask

task automatic expect_true(input bit ok, input string detail);
    if (!ok) begin
        case_errors++;
        if (case_errors <= 5)
            $display("  %s: %s", case_name, detail);
    end
endtask

task automatic end_case();
    if (case_errors == 0) begin
        passed++;
        $display("PASS %s", case_name);
    end else begin
        failed++;
        $display("FAIL %s (%0d mismatches)", case_name, case_errors);
    end
endtask

// A case known to fail, kept in and printed with its reason, which fails no test
task automatic end_listed_case(input string reason);
    if (case_errors == 0) begin
        passed++;
        $display("PASS %s", case_name);
    end else begin
        missed++;
        $display("MISS %s (listed miss: %s)", case_name, reason);
    end
endtask
