// tusfold_model_tb: bench of tusfold_model, a sine or PWL input x(t) in LSB, CLK, EN = 1, PD for the first ns, and
// the code of every sample written to a file.
//   +params=FILE +out=FILE +mode=1|0 +period_ns=25 +samples=N and either
//   +sine +centre=LSB +amp=LSB +freq_hz=F +phase=RAD   x(t) = centre + amp sin(2 pi F (t - 5 ns) + phase)
//   +pwl=FILE   lines `t_ns x_lsb` (`#` comment lines, blank lines skipped), linear between points, held
//               before the first and after the last
// Vid = (x - 64) * 7.8125 mV, vinp = 0.8 V + Vid / 2, vinn = 0.8 V - Vid / 2. CLK rises at t_k = 5 ns + k period
// (50% duty). The out file has one line `k code` for k = 0..N-1: d half a period after edge k + 1, which shows
// sample k; the encoder holds the codes of the first 4 samples (2 at MODE = 0) at 0.
// The input is a staircase of step dt: it takes x(t) at t = n dt (n >= 0; the model ticks at n >= 1) by a
// nonblocking update, so the lags and latches acting at that instant read the value of the step before (the
// input held over the step). PD rises from unknown at 0 after the model's processes start
// (#0), so the encoder's reset sees its edge.
// d is read at the falling edge by waiting for it, not by a delay of half a period: in Verilator 5.046 a
// process that waited for a rising clk edge and then a delay ending at the falling edge made the encoder
// miss that falling edge (its input registers kept sample 0; Icarus was right).
`timescale 1ns/1fs
module tusfold_model_tb #(
    parameter real DT_PS = 20.0
);
    import tusfold_m_pkg::*;

    localparam real LSB_V = 7.8125e-3;
    localparam real PI = 3.14159265358979323846;

    real   period_ns, centre, amp, freq_hz, phase;
    int    samples, mode_arg;
    string out_file, pwl_file;
    bit    sine;
    real   tp [$];
    real   xp [$];
    int    seg = 0;

    real        vinp = 0.8;
    real        vinn = 0.8;
    logic       clk = 1'b0;
    logic       en = 1'b1;
    logic       pd;
    logic       mode;
    logic [6:0] d;

    tusfold_model #(.DT_PS(DT_PS)) dut (.vinp(vinp), .vinn(vinn), .clk(clk), .en(en), .pd(pd), .mode(mode), .d(d));

    task automatic read_pwl();
        string line, first;
        int fd, lineno;
        fd = $fopen(pwl_file, "r");
        if (fd == 0) $fatal(1, "tusfold_model_tb: cannot open PWL file %s", pwl_file);
        lineno = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            first = token(line, 0);
            if (ntokens(line) == 0 || first[0] == "#") continue;
            if (ntokens(line) != 2 || !is_number(token(line, 0)) || !is_number(token(line, 1)))
                $fatal(1, "tusfold_model_tb: %s line %0d is not `t_ns x_lsb`: %s", pwl_file, lineno, line);
            tp.push_back(to_real(token(line, 0)));
            xp.push_back(to_real(token(line, 1)));
            if (tp.size() > 1 && tp[tp.size() - 1] < tp[tp.size() - 2])
                $fatal(1, "tusfold_model_tb: %s line %0d goes back in time", pwl_file, lineno);
        end
        $fclose(fd);
        if (tp.size() == 0) $fatal(1, "tusfold_model_tb: %s holds no point", pwl_file);
    endtask

    // x(t) in LSB; t only grows between calls (the PWL segment index moves forward).
    function automatic real x_at(input real t_ns);
        if (sine) return centre + amp * $sin(2.0 * PI * freq_hz * (t_ns - 5.0) * 1.0e-9 + phase);
        if (t_ns <= tp[0]) return xp[0];
        while (seg < tp.size() - 1 && tp[seg + 1] <= t_ns) seg++;
        if (seg == tp.size() - 1) return xp[seg];
        return xp[seg] + (xp[seg + 1] - xp[seg]) * (t_ns - tp[seg]) / (tp[seg + 1] - tp[seg]);
    endfunction

    // The real number of plusarg +name=VALUE; a missing or garbled one stops the run.
    function automatic real real_arg(input string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "tusfold_model_tb: no +%s=VALUE", name);
        if (!is_number(text)) $fatal(1, "tusfold_model_tb: +%s=%s is not a number", name, text);
        return to_real(text);
    endfunction

    initial begin
        real value;
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "tusfold_model_tb: no +out=FILE");
        value = real_arg("mode");
        if (value != 0.0 && value != 1.0) $fatal(1, "tusfold_model_tb: +mode=%g, not 1 or 0", value);
        mode_arg = int'(value);
        period_ns = real_arg("period_ns");
        if (!(period_ns > 0.0)) $fatal(1, "tusfold_model_tb: +period_ns=%g, not above 0", period_ns);
        value = real_arg("samples");
        if (value < 1.0 || value != $floor(value)) $fatal(1, "tusfold_model_tb: +samples=%g, not a whole number >= 1", value);
        samples = int'(value);
        sine = $test$plusargs("sine");
        if (sine == $value$plusargs("pwl=%s", pwl_file)) $fatal(1, "tusfold_model_tb: give either +sine or +pwl=FILE");
        if (sine) begin
            centre = real_arg("centre");
            amp = real_arg("amp");
            freq_hz = real_arg("freq_hz");
            phase = real_arg("phase");
        end else begin
            read_pwl();
        end
        mode = mode_arg[0];
    end

    // Input staircase: stim toggles at n dt from 0 (the model's tick toggles at n dt from dt); at 0 after every
    // process has started (#0), so the input holds x(0) from the start.
    logic stim = 1'b0;
    initial begin
        #0;
        forever begin
            stim = ~stim;
            #(DT_PS * 1.0e-3);
        end
    end

    always @(stim) begin
        real vid;
        vid = (x_at($realtime) - 64.0) * LSB_V;
        vinp <= 0.8 + 0.5 * vid;
        vinn <= 0.8 - 0.5 * vid;
    end

    initial begin
        #0 pd = 1'b1;
        #1 pd = 1'b0;
    end

    initial begin
        #5;
        forever begin
            clk = 1'b1;
            #(0.5 * period_ns);
            clk = 1'b0;
            #(0.5 * period_ns);
        end
    end

    initial begin
        int fd;
        #0;
        fd = $fopen(out_file, "w");
        if (fd == 0) $fatal(1, "tusfold_model_tb: cannot write %s", out_file);
        @(posedge clk);  // edge 0: sample 0
        for (int k = 0; k < samples; k++) begin
            @(posedge clk);  // edge k + 1 shows sample k
            @(negedge clk);  // half a period later
            $fdisplay(fd, "%0d %0d", k, d);
        end
        $fclose(fd);
        $finish;
    end
endmodule
