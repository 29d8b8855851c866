// named cases read against the list of misses, shared by the logic benches that include it
// inside their module; a failed check counts against the case that runs

int failures = 0;
int listed_misses = 0;
string case_name = "";
int case_failures = 0;
string listed_name [$];
string listed_line [$];
string seen_name [$];

// Icarus does not pass a queue to a function, so each search names its queue
function automatic int listed_index(input string name);
    foreach (listed_name[i])
        if (listed_name[i] == name)
            return i;
    return -1;
endfunction

function automatic bit seen(input string name);
    foreach (seen_name[i])
        if (seen_name[i] == name)
            return 1'b1;
    return 1'b0;
endfunction

function automatic void check(input bit ok, input string what);
    if (!ok) begin
        case_failures++;
        $display("FAIL at %0.1f ns in %s: %s", $realtime, case_name, what);
    end
endfunction

// a listed case that fails is a listed miss, and one that passes is a failure so that
// the list stays current
function automatic void end_case();
    int listed;
    if (case_name == "")
        return;
    listed = listed_index(case_name);
    if (seen(case_name)) begin
        failures++;
        $display("FAIL: case %s runs twice", case_name);
    end
    seen_name.push_back(case_name);
    if (listed < 0) begin
        failures += case_failures;
        if (case_failures == 0)
            $display("PASS %s", case_name);
    end else if (case_failures != 0) begin
        listed_misses++;
        $display("MISS %s: %0d failed checks, listed as %s", case_name, case_failures,
                 listed_line[listed]);
    end else begin
        failures++;
        $display("FAIL: case %s passes but is listed as a miss", case_name);
    end
    case_failures = 0;
    case_name = "";
endfunction

function automatic void begin_case(input string name);
    end_case();
    case_name = name;
endfunction

// the list of misses, one line a case, its name and then the reason; the make rule passes
// each bench the lines whose names carry its prefix
task automatic read_misses();
    string path, line, name, reason;
    int file, fields;
    if (!$value$plusargs("misses=%s", path)) begin
        failures++;
        $display("FAIL: no +misses list given");
        return;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
        failures++;
        $display("FAIL: the misses list %s does not open", path);
        return;
    end
    while ($fgets(line, file)) begin
        fields = $sscanf(line, "%s %s", name, reason);
        if (fields == 1) begin
            failures++;
            $display("FAIL: listed case %s has no reason", name);
        end else if (fields == 2) begin
            if (listed_index(name) >= 0) begin
                failures++;
                $display("FAIL: case %s is listed twice", name);
            end
            if (line[line.len() - 1] == "\n")
                line = line.substr(0, line.len() - 2);
            listed_name.push_back(name);
            listed_line.push_back(line);
        end
    end
    $fclose(file);
endtask

function automatic void finish_cases();
    end_case();
    foreach (listed_name[i])
        if (!seen(listed_name[i])) begin
            failures++;
            $display("FAIL: listed case %s is not a case of this bench", listed_name[i]);
        end
    $display("failures = %0d", failures);
    $display("listed_misses = %0d", listed_misses);
endfunction
