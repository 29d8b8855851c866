    function automatic real real_arg(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    function automatic int int_arg(input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value)) begin
            $display("error: +%s missing", name);
            $finish(1);
        end
        return value;
    endfunction
