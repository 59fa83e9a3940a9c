// tusfold_encoder: XOR/OR fine encoder without a switch block, coarse ones-count bit-sync,
// input registers on the falling clock edge, output register on the rising edge, asynchronous clear.
//
// f[k] = 1 when x mod 32 is in (k, k+16); c[i] = 1 when x > -8 + 16 i. Equations:
//   e_k  = f[k-1] ^ f[k] (k = 1..15), one-hot in both halves of a fold
//   q    = OR-encoding of e (bit b = OR of e_k over k with bit b set); S = f[15]
//          {S, q} = (floor(x) + 1) mod 32, so S is the LSB of h = floor((x + 1) / 16)
//   n    = ones in c, hc = n - 1, h = hc - (hc[0] ^ S)
//   code = clamp(16 h + q - 1, 0, 127); n = 0 gives 0, n = 10 gives 127
// A coarse decision taken on x + e with e in -7..+9 positions gives the same code.
// The XOR/OR fine encoding without a switch block follows "Design of a 1.8 V 12-bit 10 MSPS
// Folding/Interpolation CMOS Analog-to-Digital Converter", section II.4 (auto-switching encoder).
// rst (the macro's PD) clears every register: d = 0 in power-down. en = 0 holds every register.
// Wake hold: D reads 0 for the first 4 samples after PD falls at MODE = 1, the first 2 at MODE = 0.
// A sample is a rising clk edge with en = 1; its latch outputs are registered on the falling edge
// after it and reach d at the next rising edge, so sample k shows from rising edge k + 1 and D first
// shows a code at the 6th rising edge with en = 1 after the release at MODE = 1 (137.5 ns after a
// release mid-period at 40 MS/s), at the 4th at MODE = 0 (350 ns at 10 MS/s). The front end is still
// waking during those samples. A 3-bit count of samples (saturating at 5, cleared by rst with
// everything else) gates d to 0 until it reaches 5 at MODE = 1, 3 at MODE = 0.
// Hazard: mode is read at every rising edge with en = 1, so it must change only in power-down or
// standby (en = 0), as the macro's MODE does. A change from 0 to 1 in standby 3 or 4 samples after a
// release turns d back to 0 until the count reaches 5, as if the release had been at MODE = 1.
module tusfold_encoder (
    input  logic        clk,
    input  logic        rst,
    input  logic        en,
    input  logic        mode,
    input  logic [15:0] f,
    input  logic [9:0]  c,
    output logic [6:0]  d
);
    logic [15:0] f_r;
    logic [9:0]  c_r;

    // Both latch sets hold the same sample while clk is low: register them together.
    always_ff @(negedge clk or posedge rst) begin
        if (rst) begin
            f_r <= '0;
            c_r <= '0;
        end else if (en) begin
            f_r <= f;
            c_r <= c;
        end
    end

    // Fine code.
    logic [15:1] e;
    logic [3:0]  q;
    logic        s;
    assign e = f_r[14:0] ^ f_r[15:1];
    assign s = f_r[15];
    always_comb begin
        for (int b = 0; b < 4; b++) begin
            q[b] = 1'b0;
            for (int k = 1; k < 16; k++) if (((k >> b) & 1) == 1) q[b] = q[b] | e[k];
        end
    end

    // Bit-sync and clamp. h is -2..9, 16 h + q - 1 is -33..158: 10-bit signed.
    logic [3:0]        n;
    logic signed [5:0] hc, h;
    logic signed [9:0] raw;
    logic [6:0]        code, low7;
    assign low7 = raw[6:0];
    always_comb begin
        n = '0;
        for (int i = 0; i < 10; i++) n = n + {3'b000, c_r[i]};
    end
    assign hc = $signed({2'b00, n}) - 6'sd1;
    assign h = hc - $signed({5'b00000, n[0] ~^ s});  // hc[0] ^ S, with hc[0] = ~n[0]
    assign raw = $signed({h, 4'b0000}) + $signed({6'b000000, q}) - 10'sd1;
    always_comb begin
        if (n == 4'd0) code = 7'd0;
        else if (n == 4'd10) code = 7'd127;
        else if (raw < 10'sd0) code = 7'd0;
        else if (raw > 10'sd127) code = 7'd127;
        else code = low7;
    end

    // Samples since the release, saturating at 5 in both modes. At a rising edge the count still holds
    // the number of the sample whose code is in the input registers (the edge's own sample is counted
    // by it); that code reaches d once the count is 5 (MODE = 1) or at least 3 (MODE = 0).
    logic [2:0] samples;
    logic       live;
    assign live = (samples == 3'd5) || (!mode && samples >= 3'd3);
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            samples <= '0;
            d <= '0;
        end else if (en) begin
            if (samples != 3'd5) samples <= samples + 3'd1;
            d <= live ? code : '0;
        end
    end
endmodule
