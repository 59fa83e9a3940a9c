// enc_tb: self-checking bench of tusfold_encoder in Icarus, against the encoder's equations.
//
// Stimulus: ideal latch outputs for a position x = m + 0.5 (LSB), m = -24..159, so beyond both ends
// of the range: f[k] = 1 when x mod 32 is in (k, k+16); c[i] = 1 when x + e > -8 + 16 i, for every
// coarse reading error e = -7..+9 positions. Expected code = clamp(floor(x), 0, 127).
// Timing as in the macro (clk 25 ns, rising at the start of each cycle): the latches give garbage
// 1 ns after clk rises and resolve 5 ns after it; the encoder captures them when clk falls; they
// turn to garbage again 3 ns after the falling edge; d follows on the next rising edge. en changes
// 2 ns after a rising edge (or, in one case, in the low phase); rst moves 6 ns after a rising edge,
// away from both clock edges, so its effect on d is asynchronous; mode moves 7 ns after a rising edge,
// only while rst = 1 or en = 0 (power-down or standby, as the macro's MODE), which the bench checks.
// The clock stays at 25 ns at MODE = 0 too: the logic's function does not depend on the period.
// A reference model clocked by the same edges gives the expected d; d is checked six times a clock.
// Wake hold: d reads 0 for the codes of the first H samples after rst (PD) falls, H = 4 at MODE = 1
// and 2 at MODE = 0 (a sample is a rising clk edge with en = 1; sample k's code reaches d at rising
// edge k + 1). Besides the model, a monitor counts the rising edges with en = 1 after each release
// and requires, with H from mode at each edge, d = 0 after edges 2..H + 1 and after edge H + 2 the
// code of sample H + 1, which the stimulus makes non-zero; every planned release must pass through it,
// in the planned mode. The release after power-up is at MODE = 1; the others (a clear with en = 0, a
// clear with en = 1, a short rst pulse between clock edges, which restarts the count) are made at
// both modes. MODE also moves in standby within the hold, and after it (every en = 0 clock of the sweep).
// Reset test: rst, en, mode, f and c start unknown; rst rises before any clock edge; from then on every
// check counts the unknown (x or z) bits of d. The bench prints failures and unknown_outputs.
// Around the model: beside the sequence above, the real-number model (model/, doc/model.md; its parameters from
// +params=FILE, the fit at tt and MODE = 1 in model/params_tt.txt) drives its own copy of the encoder RTL at
// 40 MS/s through a rising and a falling ramp of 1 LSB a sample over x = -6..133, the 16 DC inputs of the dc
// benches (3 samples each, the last 2 read) and a full-scale 4.9 MHz sine (64 samples). Its first 4 codes after
// PD falls must read 0; each DC code must lie within 1 LSB of floor(x); each code of a ramp or the sine within
// 1 LSB of floor(x(t_k - tau)), with tau the one delay of 0..12 ns, 0.1 ns apart, that makes that stimulus's
// worst error least (the model's own delay). Every code read counts toward failures and unknown_outputs.
`timescale 1ns/1ps

module enc_tb;
    localparam real PERIOD = 25.0;  // 40 MS/s

    logic        clk = 1'b0;
    logic        rst = 1'bx;
    logic        en = 1'bx;
    logic        mode = 1'bx;
    logic [15:0] f = 'x;
    logic [9:0]  c = 'x;
    logic [6:0]  d;

    tusfold_encoder dut (.clk(clk), .rst(rst), .en(en), .mode(mode), .f(f), .c(c), .d(d));

    always #(PERIOD / 2) clk = ~clk;

    // Ideal latch outputs. Positions are carried doubled (x2 = 2 x) to stay in integers.
    function automatic logic [15:0] fine_of(input integer x2);
        integer y2;
        y2 = ((x2 % 64) + 64) % 64;  // 2 (x mod 32)
        for (int k = 0; k < 16; k++) fine_of[k] = (2 * k < y2) && (y2 < 2 * k + 32);
    endfunction

    function automatic logic [9:0] coarse_of(input integer x2, input integer e);
        for (int i = 0; i < 10; i++) coarse_of[i] = x2 + 2 * e > 2 * (-8 + 16 * i);
    endfunction

    // code = clamp(floor(x), 0, 127)
    function automatic integer code_of(input integer x2);
        integer m;
        m = (x2 >= 0) ? x2 / 2 : -((1 - x2) / 2);  // floor(x2 / 2)
        code_of = (m < 0) ? 0 : (m > 127) ? 127 : m;
    endfunction

    // Reference model: the code of the sample present at the falling edge, moved to d at the next
    // rising edge; en = 0 holds both; rst clears both at once. Each captured code carries the number
    // of its sample (rising edges with en = 1 since the release; 0 before the first), and the codes
    // of samples 0 to H reach d as 0, with H = hold_of(mode) at the rising edge that moves them.
    function automatic integer hold_of(input logic m);
        hold_of = (m === 1'b0) ? 2 : 4;
    endfunction

    integer code_now;   // code of the inputs now driven (valid from 5 ns after a rising edge)
    integer captured;   // expected content of the input registers, as a code
    integer sample_now; // samples since the release of rst
    integer sample_of;  // the sample number of the captured code
    integer d_exp;      // expected d
    always @(posedge rst) begin
        captured = 0;
        sample_now = 0;
        sample_of = 0;
        d_exp = 0;
    end
    always @(negedge clk) begin
        if (rst === 1'b1) captured = 0;
        else if (en === 1'b1) begin
            captured = code_now;
            sample_of = sample_now;
        end
    end
    always @(posedge clk) begin
        if (rst === 1'b1) d_exp = 0;
        else if (en === 1'b1) begin
            d_exp = (sample_of > hold_of(mode)) ? captured : 0;
            sample_now++;
        end
    end

    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;
    integer clocks = 0;
    logic   reset_applied = 1'b0;

    // Hold monitor: rising edges with en = 1 since the last release, -1 before the first release.
    // A release passes at its first edge H + 2 if every earlier edge of it read as required; it is
    // counted under the mode of that edge.
    integer since_release = -1;
    integer held_codes = 0;       // codes read as 0 after edges 2..H + 1 of a release
    integer passed_1 = 0;         // releases passed at MODE = 1
    integer passed_0 = 0;         // releases passed at MODE = 0
    logic   window_ok, window_passed;
    integer h;
    always @(negedge rst) begin
        since_release = 0;
        window_ok = 1'b1;
        window_passed = 1'b0;
    end
    always @(posedge rst) since_release = -1;
    always @(posedge clk) begin
        if (rst === 1'b0 && en === 1'b1 && since_release >= 0) begin
            since_release++;
            h = hold_of(mode);
            #0.5;
            if (since_release >= 2 && since_release <= h + 1) begin
                if (d === 7'd0) held_codes++;
                else begin
                    window_ok = 1'b0;
                    failures++;
                    $display("hold: d = %b after edge %0d of a release at MODE = %b at %0t ps, expected 0", d,
                             since_release, mode, $time);
                end
            end else if (since_release == h + 2) begin
                if (d !== d_exp[6:0] || d_exp == 0 || d === 7'd0) begin
                    window_ok = 1'b0;
                    failures++;
                    $display("hold: d = %b after edge %0d of a release at MODE = %b at %0t ps, expected the code %0d (not 0)",
                             d, since_release, mode, $time, d_exp);
                end else if (window_ok && !window_passed) begin
                    if (mode === 1'b1) passed_1++;
                    else passed_0++;
                    window_passed = 1'b1;
                end
            end
        end
    end

    // The stimulus itself: mode moves only in power-down or standby.
    always @(mode)
        if (rst === 1'b0 && en === 1'b1) begin
            failures++;
            $display("stimulus: mode moved with rst = 0 and en = 1 at %0t ps", $time);
        end

    task automatic check(input string where);
        checks++;
        if (reset_applied)
            for (int b = 0; b < 7; b++)
                if (d[b] !== 1'b0 && d[b] !== 1'b1) unknown_outputs++;
        if (d !== d_exp[6:0]) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t ps (%s): d = %b, expected %0d", $time, where, d, d_exp);
        end
    endtask

    // One clock, entered just after a rising edge and left just after the next one.
    // x2 = 2 x, e = coarse error; valid = 0 drives unknown latch outputs; en_high applies 2 ns after
    // the rising edge, en_low in the low phase; rst_v applies 6 ns after the rising edge.
    // pulse_rst = 1 adds a 1 ns rst pulse in the low phase, after en_low applied and away from both edges.
    // mode takes mode_next 7 ns after the rising edge (set it only for a clock with rst_v = 1 or en = 0).
    logic pulse_rst = 1'b0;
    logic mode_next = 1'bx;

    task automatic cycle(input integer x2, input integer e, input logic valid, input logic en_high,
                         input logic en_low, input logic rst_v);
        logic [15:0] fv;
        logic [9:0]  cv;
        fv = valid ? fine_of(x2) : 'x;
        cv = valid ? coarse_of(x2, e) : 'x;
        #0.5 check("after the rising edge");
        #0.5 f = ~fv; c = ~cv;            // latches regenerating: not the sample
        #1   en = en_high;
        #3   f = fv; c = cv; code_now = valid ? code_of(x2) : 'x;
        #1   rst = rst_v;
        #1   check("after rst moved");
        mode = mode_next;
        #5   check("before the falling edge");
        @(negedge clk);
        #1   check("after the falling edge");
        #2   f = ~fv; c = ~cv; en = en_low;  // inputs move once the sample is taken
        if (pulse_rst) begin
            #1   rst = 1'b1;
            #0.5 check("during an rst pulse");
            #0.5 rst = 1'b0;
            #6.5 check("before the rising edge");
        end else
            #8.5 check("before the rising edge");
        @(posedge clk);
        clocks++;
    endtask

    // The releases after power-up, all at MODE = m (set in the first clear). The codes shown first are
    // non-zero at both modes: 5 or 64 (clear with en = 0), 75 or 20 (clear with en = 1), 110 or 30
    // (the pulse within the hold); the first pulse cuts its release after 2 held codes.
    task automatic releases(input logic m);
        // Asynchronous clear while running, with en = 0: d goes to 0 between clock edges. Released
        // with en = 0, then en rises in the low phase: the next rising edge moves the cleared input
        // registers (code 0) to d, the falling edge after it takes a new sample.
        cycle(2 * 100 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        mode_next = m;  // MODE moves in power-down
        cycle(2 * 64 + 1, 0, 1'b1, 1'b0, 1'b0, 1'b1);
        cycle(2 * 64 + 1, 0, 1'b1, 1'b0, 1'b1, 1'b0);
        cycle(2 * 64 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 100 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 5 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 37 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 64 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);

        // Asynchronous clear with en = 1 and d = 127, released on the next clock.
        cycle(2 * 140 + 1, 9, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 140 + 1, 9, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 140 + 1, 9, 1'b1, 1'b1, 1'b1, 1'b1);
        cycle(2 * 20 + 1, -7, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 20 + 1, -7, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 150 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 75 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 100 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 20 + 1, -7, 1'b1, 1'b1, 1'b1, 1'b0);

        // Short clears between clock edges restart the hold: one while codes show (d clears at once),
        // one after 3 samples (within the hold at MODE = 1, before the first code at MODE = 0); after
        // the second, 2 clocks with en = 0 inside the hold neither count nor move d.
        pulse_rst = 1'b1;
        cycle(2 * 50 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        pulse_rst = 1'b0;
        cycle(2 * 60 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 70 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        pulse_rst = 1'b1;
        cycle(2 * 80 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        pulse_rst = 1'b0;
        cycle(2 * 90 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 100 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        repeat (2) cycle(2 * 10 + 1, 0, 1'b1, 1'b0, 1'b0, 1'b0);
        cycle(2 * 110 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 120 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 30 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 40 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
    endtask

    // ------------------------------------------------------------------------------ around the model
    localparam real MPERIOD = 25.0;          // 40 MS/s
    localparam real MT0 = 5.0;               // the model's CLK rises at MT0 + k MPERIOD (sample k)
    localparam real MDT = 0.02;              // the model's step (ns): the parameter file's dt_ps
    localparam int  RAMP = 140;              // samples a ramp
    localparam int  DC_AT = 2 * RAMP;        // first sample of the DC inputs
    localparam int  DC_EACH = 3;
    localparam int  SINE_AT = DC_AT + 16 * DC_EACH;
    localparam int  SINE_LEN = 64;
    localparam int  MSAMPLES = SINE_AT + SINE_LEN;
    localparam real SINE_F = 4.9e-3;         // cycles a ns
    localparam real PI = 3.14159265358979323846;

    real        mvinp = 0.8;
    real        mvinn = 0.8;
    logic       mclk = 1'b0;
    logic       mpd;
    logic [6:0] md;
    logic       model_done = 1'b0;
    integer     mcodes [0:MSAMPLES - 1];

    tusfold_model #(.DT_PS(MDT * 1000.0)) model (.vinp(mvinp), .vinn(mvinn), .clk(mclk), .en(1'b1), .pd(mpd),
                                                 .mode(1'b1), .d(md));

    // x(t) of the model's stimulus, t in ns; s counts samples (sample k at s = k).
    function automatic real dc_input(input integer i);
        dc_input = 8 * i + i / 2 + 0.5;      // the dc benches' 16 inputs
    endfunction

    function automatic real stim(input real t);
        real s;
        integer i;
        s = (t - MT0) / MPERIOD;
        if (s < RAMP) stim = -6.0 + s;
        else if (s < DC_AT) stim = 133.0 - (s - RAMP);
        else if (s < SINE_AT - 0.6) begin
            i = $rtoi((s - DC_AT + 0.6) / DC_EACH);   // each input reached 0.6 of a period before its 3 samples
            stim = dc_input(i > 15 ? 15 : i);
        end else stim = 64.0 + 63.5 * $cos(2 * PI * SINE_F * (t - (MT0 + (SINE_AT - 0.6) * MPERIOD)));
    endfunction

    function automatic integer ideal(input real x);
        ideal = (x < 0.0) ? 0 : (x >= 127.0) ? 127 : $rtoi($floor(x));
    endfunction

    // Worst |code - ideal code of x(t_k - tau)| over samples from..to, at the delay tau of 0..12 ns that makes it least.
    task automatic delayed_check(input string what, input integer from, input integer to);
        integer best, worst, err, bad;
        real    tau, best_tau;
        best = 1000;
        best_tau = 0.0;
        for (int n = 0; n <= 120; n++) begin
            tau = 0.1 * n;
            worst = 0;
            for (int k = from; k <= to; k++) begin
                err = mcodes[k] - ideal(stim(MT0 + k * MPERIOD - tau));
                if (err < 0) err = -err;
                if (err > worst) worst = err;
            end
            if (worst < best) begin
                best = worst;
                best_tau = tau;
            end
        end
        bad = 0;
        for (int k = from; k <= to; k++) begin
            err = mcodes[k] - ideal(stim(MT0 + k * MPERIOD - best_tau));
            if (err > 1 || err < -1) begin
                bad++;
                if (bad <= 5) $display("model %s: sample %0d reads %0d, x(t - %.1f ns) = %.2f", what, k, mcodes[k], best_tau,
                                       stim(MT0 + k * MPERIOD - best_tau));
            end
        end
        failures += bad;
        $display("enc_tb: model %s: worst error %0d LSB with the model's delay %.1f ns (samples %0d..%0d)", what, best,
                 best_tau, from, to);
    endtask

    initial begin : around_the_model
        integer err, held;
        #0 mpd = 1'b1;
        #1 mpd = 1'b0;
        #(MT0 - 1.0);
        // The stimulus on the model's step grid, the model's clock, and its codes read half a period after edge k + 1.
        fork
            forever begin
                mvinp = 0.8 + (stim($realtime) - 64.0) * 7.8125e-3 / 2;
                mvinn = 0.8 - (stim($realtime) - 64.0) * 7.8125e-3 / 2;
                #(MDT);
            end
            forever begin
                mclk = 1'b1;
                #(MPERIOD / 2) mclk = 1'b0;
                #(MPERIOD / 2);
            end
            for (int k = 0; k < MSAMPLES; k++) begin
                #(MPERIOD * (k == 0 ? 1.5 : 1.0));
                for (int b = 0; b < 7; b++)
                    if (md[b] !== 1'b0 && md[b] !== 1'b1) unknown_outputs++;
                mcodes[k] = md;
            end
        join_any
        disable fork;
        mpd = 1'b1;                        // the model's steps stop in power-down
        held = 0;
        for (int k = 0; k < 4; k++)
            if (mcodes[k] == 0) held++;
            else begin
                failures++;
                $display("model: held sample %0d reads %0d, not 0", k, mcodes[k]);
            end
        delayed_check("rising ramp", 6, RAMP - 1);
        delayed_check("falling ramp", RAMP + 2, DC_AT - 1);
        for (int i = 0; i < 16; i++)
            for (int r = 1; r < DC_EACH; r++) begin
                err = mcodes[DC_AT + DC_EACH * i + r] - ideal(dc_input(i));
                if (err > 1 || err < -1) begin
                    failures++;
                    $display("model DC: x = %.1f reads %0d", dc_input(i), mcodes[DC_AT + DC_EACH * i + r]);
                end
            end
        delayed_check("4.9 MHz sine", SINE_AT + 1, MSAMPLES - 1);
        $display("enc_tb: model: %0d samples, %0d held zeros, 16 DC inputs", MSAMPLES, held);
        model_done = 1'b1;
    end

    integer n;

    initial begin
        // Power-up in power-down: everything unknown, then rst (PD) rises before any clock edge.
        #2 rst = 1'b1;
        reset_applied = 1'b1;
        #1 check("rst applied, no clock edge yet");
        @(posedge clk);

        // Clocks in reset with unknown inputs: d stays 0 and known.
        repeat (3) cycle(0, 0, 1'b0, 1'bx, 1'bx, 1'b1);
        mode_next = 1'b1;  // MODE known from here, still in power-down
        cycle(2 * 37 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b1);
        // Release mid-clock: the next falling edge registers the latches before any sample (code 0
        // at the first rising edge); samples 1 to 5 follow, the fifth at x = 90.5.
        cycle(2 * 37 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 110 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 64 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 20 + 1, 9, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 127 + 1, -7, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 90 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);

        // Every position from x = -23.5 to 159.5 with every coarse error from -7 to +9. Every fifth
        // clock has en = 0 and another position, which must not reach d; MODE flips in each of them
        // (626 flips: the sweep ends at MODE = 1), and codes go on after the hold at either MODE.
        n = 0;
        for (int e = -7; e <= 9; e++)
            for (int m = -24; m < 160; m++) begin
                if (n % 5 == 2) begin
                    mode_next = ~mode_next;
                    cycle(2 * (127 - m) + 1, -e, 1'b1, 1'b0, 1'b0, 1'b0);
                end
                cycle(2 * m + 1, e, 1'b1, 1'b1, 1'b1, 1'b0);
                n++;
            end

        // en = 0 holds d over new inputs for several clocks, then d follows again.
        cycle(2 * 37 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        repeat (3) cycle(2 * 100 + 1, 0, 1'b1, 1'b0, 1'b0, 1'b0);
        cycle(2 * 100 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 5 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        // en falls in the low phase after a sample was taken: d holds at the rising edge; en rises
        // in the next low phase without a new sample: that rising edge moves the held sample to d.
        cycle(2 * 100 + 1, 0, 1'b1, 1'b1, 1'b0, 1'b0);
        cycle(2 * 37 + 1, 0, 1'b1, 1'b0, 1'b1, 1'b0);
        cycle(2 * 37 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);

        // The other releases, at MODE = 0 and then at MODE = 1.
        releases(1'b0);
        releases(1'b1);

        // MODE falls in standby 3 samples after a release at MODE = 1: the 4th sample shows its code.
        cycle(2 * 45 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b1);
        cycle(2 * 46 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 47 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 48 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        mode_next = 1'b0;
        cycle(2 * 10 + 1, 0, 1'b1, 1'b0, 1'b0, 1'b0);
        cycle(2 * 49 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 50 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        // MODE rises in standby after the first code of a release at MODE = 0 (sample 3 at edge 4):
        // edge 5 reads 0 again and edge 6 shows sample 5.
        cycle(2 * 55 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b1);
        cycle(2 * 56 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 57 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 58 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 59 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        mode_next = 1'b1;
        cycle(2 * 12 + 1, 0, 1'b1, 1'b0, 1'b0, 1'b0);
        cycle(2 * 60 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 61 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 62 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        // MODE falls in standby 2 samples after a release at MODE = 1: edge 3 reads 0, edge 4 a code.
        cycle(2 * 65 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b1);
        cycle(2 * 66 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 67 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        mode_next = 1'b0;
        cycle(2 * 14 + 1, 0, 1'b1, 1'b0, 1'b0, 1'b0);
        cycle(2 * 68 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 69 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 70 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);

        wait (model_done);
        // A bench that ran short has not checked what it claims.
        if (clocks != 10 + 17 * 184 + (17 * 184 + 2) / 5 + 9 + 2 * (8 + 9 + 12) + 7 + 9 + 7) begin
            failures++;
            $display("the bench ran %0d clocks, not the planned number", clocks);
        end
        // Releases that reach a code: at MODE = 1 power-up and, in releases(1), the clear with en = 0,
        // the clear with en = 1 and the pulse within the hold (4 held codes each); at MODE = 0 those
        // three in releases(0) (2 held each) and the three with MODE moved in standby, counted under
        // the MODE of their first code (2, 2 + 1 and 2 held). The first pulse of each releases() is cut
        // after 2 held codes. Held codes: 4 + (2 + 2 + 2 + 2) + (4 + 4 + 2 + 4) + 2 + 3 + 2 = 33.
        if (passed_1 != 4 || passed_0 != 6 || held_codes != 33) begin
            failures++;
            $display("hold: %0d releases passed at MODE = 1, %0d at MODE = 0, %0d codes held, not 4, 6 and 33",
                     passed_1, passed_0, held_codes);
        end
        $display("enc_tb: releases passed: %0d at MODE = 1 (4 samples held), %0d at MODE = 0 (2 held); %0d held codes checked",
                 passed_1, passed_0, held_codes);
        $display("enc_tb: %0d clocks, %0d checks of d", clocks, checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end
endmodule
