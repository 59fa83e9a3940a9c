// enc_tb: self-checking bench of tusfold_encoder in Icarus, against the encoder's equations.
//
// Stimulus: ideal latch outputs for a position x = m + 0.5 (LSB), m = -24..159, so beyond both ends
// of the range: f[k] = 1 when x mod 32 is in (k, k+16); c[i] = 1 when x + e > -8 + 16 i, for every
// coarse reading error e = -7..+9 positions. Expected code = clamp(floor(x), 0, 127).
// Timing as in the macro (clk 25 ns, rising at the start of each cycle): the latches give garbage
// 1 ns after clk rises and resolve 5 ns after it; the encoder captures them when clk falls; they
// turn to garbage again 3 ns after the falling edge; d follows on the next rising edge. en changes
// 2 ns after a rising edge (or, in one case, in the low phase); rst moves 6 ns after a rising edge,
// away from both clock edges, so its effect on d is asynchronous.
// A reference model clocked by the same edges gives the expected d; d is checked six times a clock.
// Reset test: rst, en, f and c start unknown; rst rises before any clock edge; from then on every
// check counts the unknown (x or z) bits of d. The bench prints failures and unknown_outputs.
`timescale 1ns/1ps

module enc_tb;
    localparam real PERIOD = 25.0;  // 40 MS/s

    logic        clk = 1'b0;
    logic        rst = 1'bx;
    logic        en = 1'bx;
    logic [15:0] f = 'x;
    logic [9:0]  c = 'x;
    logic [6:0]  d;

    tusfold_encoder dut (.clk(clk), .rst(rst), .en(en), .f(f), .c(c), .d(d));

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
    // rising edge; en = 0 holds both; rst clears both at once.
    integer code_now;   // code of the inputs now driven (valid from 5 ns after a rising edge)
    integer captured;   // expected content of the input registers, as a code
    integer d_exp;      // expected d
    always @(posedge rst) begin
        captured = 0;
        d_exp = 0;
    end
    always @(negedge clk) begin
        if (rst === 1'b1) captured = 0;
        else if (en === 1'b1) captured = code_now;
    end
    always @(posedge clk) begin
        if (rst === 1'b1) d_exp = 0;
        else if (en === 1'b1) d_exp = captured;
    end

    integer failures = 0;
    integer unknown_outputs = 0;
    integer checks = 0;
    integer clocks = 0;
    logic   reset_applied = 1'b0;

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
        #5   check("before the falling edge");
        @(negedge clk);
        #1   check("after the falling edge");
        #2   f = ~fv; c = ~cv; en = en_low;  // inputs move once the sample is taken
        #8.5 check("before the rising edge");
        @(posedge clk);
        clocks++;
    endtask

    integer n;

    initial begin
        // Power-up in power-down: everything unknown, then rst (PD) rises before any clock edge.
        #2 rst = 1'b1;
        reset_applied = 1'b1;
        #1 check("rst applied, no clock edge yet");
        @(posedge clk);

        // Clocks in reset with unknown inputs: d stays 0 and known.
        repeat (3) cycle(0, 0, 1'b0, 1'bx, 1'bx, 1'b1);
        cycle(2 * 37 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b1);
        // Release mid-clock: the next falling edge takes the first sample.
        cycle(2 * 37 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 90 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);

        // Every position from x = -23.5 to 159.5 with every coarse error from -7 to +9. Every fifth
        // clock has en = 0 and another position, which must not reach d.
        n = 0;
        for (int e = -7; e <= 9; e++)
            for (int m = -24; m < 160; m++) begin
                if (n % 5 == 2) cycle(2 * (127 - m) + 1, -e, 1'b1, 1'b0, 1'b0, 1'b0);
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

        // Asynchronous clear while running, with en = 0: d goes to 0 between clock edges. Released
        // with en = 0, then en rises in the low phase: the next rising edge moves the cleared input
        // registers (code 0) to d, the falling edge after it takes a new sample.
        cycle(2 * 100 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 64 + 1, 0, 1'b1, 1'b0, 1'b0, 1'b1);
        cycle(2 * 64 + 1, 0, 1'b1, 1'b0, 1'b1, 1'b0);
        cycle(2 * 64 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 64 + 1, 0, 1'b1, 1'b1, 1'b1, 1'b0);

        // Asynchronous clear with en = 1 and d = 127, released on the next clock.
        cycle(2 * 140 + 1, 9, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 140 + 1, 9, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 140 + 1, 9, 1'b1, 1'b1, 1'b1, 1'b1);
        cycle(2 * 20 + 1, -7, 1'b1, 1'b1, 1'b1, 1'b0);
        cycle(2 * 20 + 1, -7, 1'b1, 1'b1, 1'b1, 1'b0);

        // A bench that ran short has not checked what it claims.
        if (clocks != 6 + 17 * 184 + (17 * 184 + 2) / 5 + 9 + 5 + 5) begin
            failures++;
            $display("the bench ran %0d clocks, not the planned number", clocks);
        end
        $display("enc_tb: %0d clocks, %0d checks of d", clocks, checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end
endmodule
