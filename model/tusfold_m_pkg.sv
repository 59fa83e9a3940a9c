// tusfold_m_pkg: the model's parameter reader (param(name): the value of `name value` in the file of +params=FILE)
// and the even-folding law E(a, b; v) = (cosh(a/v) - cosh(b/v)) / (cosh(a/v) + cosh(b/v)).
// load() reads the file once (the top calls it at time 0; every block waits for `loaded` before it asks):
// one `name value` a line, `#` starts a comment line, blank lines are skipped; any other line, a repeated name
// or a missing name stops the run with $fatal naming the parameter (or line) and the file.
// Every call of a function is inlined by Verilator, so the reader is called once and a block only looks names up
// (a reader inlined at each of the 300 calls made 10 MB of C++ and a 60 s build).
`timescale 1ns/1fs
package tusfold_m_pkg;
    localparam int MAX_PARAMS = 1024;

    string names [0:MAX_PARAMS-1];
    real   values [0:MAX_PARAMS-1];
    int    count = 0;
    bit    loaded = 1'b0;
    string file = "";

    function automatic bit is_space(input byte ch);
        return ch == 8'd32 || ch == 8'd9 || ch == 8'd10 || ch == 8'd13;  // space, tab, LF, CR (Icarus reads "\r" as r)
    endfunction

    // The blank-separated tokens of line: how many (ntokens) and the n-th (token, from 0).
    function automatic int ntokens(input string line);
        int n = 0;
        for (int i = 0; i < line.len(); i++)
            if (!is_space(line[i]) && (i == 0 || is_space(line[i - 1]))) n++;
        return n;
    endfunction

    function automatic string token(input string line, input int n);
        int start = -1;
        int seen = 0;
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || is_space(line[i])) begin
                if (start >= 0) begin
                    if (seen == n) return line.substr(start, i - 1);
                    seen++;
                    start = -1;
                end
            end else if (start < 0) begin
                start = i;
            end
        end
        return "";
    endfunction

    // A decimal real: [sign] digits [. digits] [e [sign] digits], with at least one digit before the exponent.
    function automatic bit is_number(input string s);
        int i = 0;
        int digits = 0;
        if (s.len() == 0) return 1'b0;
        if (s[0] == "+" || s[0] == "-") i++;
        while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
        if (i < s.len() && s[i] == ".") begin
            i++;
            while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
            i++;
            if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
            digits = 0;
            while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
            if (digits == 0) return 1'b0;
        end
        return i == s.len();
    endfunction

    function automatic bit is_name(input string s);
        byte ch;
        if (s.len() == 0) return 1'b0;
        for (int i = 0; i < s.len(); i++) begin
            ch = s[i];
            if (!((ch >= "a" && ch <= "z") || (ch >= "A" && ch <= "Z") || ch == "_" || (i > 0 && ch >= "0" && ch <= "9")))
                return 1'b0;
        end
        return 1'b1;
    endfunction

    function automatic real to_real(input string s);
        real v;
        void'($sscanf(s, "%f", v));  // s has passed is_number
        return v;
    endfunction

    function automatic void load();
        string line, name, value;
        int fd, n, lineno;
        if (!$value$plusargs("params=%s", file)) $fatal(1, "tusfold model: no parameter file (+params=FILE)");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "tusfold model: cannot open parameter file %s", file);
        lineno = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            n = ntokens(line);
            name = token(line, 0);
            value = token(line, 1);
            if (n == 0 || name[0] == "#") continue;
            if (n != 2 || !is_name(name) || !is_number(value))
                $fatal(1, "tusfold model: %s line %0d is not `name value`: %s", file, lineno, line);
            for (int i = 0; i < count; i++)
                if (names[i] == name) $fatal(1, "tusfold model: %s line %0d repeats parameter %s", file, lineno, name);
            if (count == MAX_PARAMS) $fatal(1, "tusfold model: %s holds more than %0d parameters", file, MAX_PARAMS);
            names[count] = name;
            values[count] = to_real(value);
            count++;
        end
        $fclose(fd);
        loaded = 1'b1;
    endfunction

    function automatic real param(input string name);
        if (!loaded) $fatal(1, "tusfold model: parameter %s asked for before the file was read", name);
        for (int i = 0; i < count; i++) if (names[i] == name) return values[i];
        $fatal(1, "tusfold model: parameter %s missing from %s", name, file);
        return 0.0;
    endfunction

    // A parameter that divides: it must be above zero.
    function automatic real positive(input string name);
        real v = param(name);
        if (!(v > 0.0)) $fatal(1, "tusfold model: parameter %s = %g in %s must be above 0", name, v, file);
        return v;
    endfunction

    // A time constant or a delay: zero or above.
    function automatic real nonnegative(input string name);
        real v = param(name);
        if (!(v >= 0.0)) $fatal(1, "tusfold model: parameter %s = %g in %s must be 0 or above", name, v, file);
        return v;
    endfunction

    // E(a, b; v), written as tanh((a + b) / 2v) tanh((a - b) / 2v): the same law, with no overflow of cosh.
    function automatic real ef(input real a, input real b, input real v);
        return $tanh((a + b) / (2.0 * v)) * $tanh((a - b) / (2.0 * v));
    endfunction
endpackage
