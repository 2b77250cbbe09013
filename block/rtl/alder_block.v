module alder_block (
    input  wire       clk,
    input  wire [7:0] a0,
    input  wire [7:0] a1,
    input  wire [7:0] b0,
    input  wire [7:0] b1,
    input  wire       sin,
    input  wire       gc,
    output reg  [8:0] sum
);

    // operand words, select and gating, registered
    reg [7:0] a0_q, a1_q, b0_q, b1_q;
    reg       sin_q, gc_q;

    always @(posedge clk) begin
        a0_q  <= a0;
        a1_q  <= a1;
        b0_q  <= b0;
        b1_q  <= b1;
        sin_q <= sin;
        gc_q  <= gc;
    end

    // operand A: own-decoder force-0 muxes
    wire [7:0] a;

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : isolate_a
            alder_mux2f0_1 mux (.OP0(a0_q[i]), .OP1(a1_q[i]), .SIN(sin_q), .GC(gc_q), .OUT(a[i]));
        end
    endgenerate

    // shared decoder of kit cells until alder_gcdec_1 is drawn:
    // S0 = NOR(SIN, GC), S1 = NOR(!SIN, GC), S0B and S1B their complements
    wire sin_b, s0, s1, s0_b, s1_b;

    sg13g2_inv_1  decode_sin_b (.A(sin_q), .Y(sin_b));
    sg13g2_nor2_1 decode_s0    (.A(sin_q), .B(gc_q), .Y(s0));
    sg13g2_nor2_1 decode_s1    (.A(sin_b), .B(gc_q), .Y(s1));
    sg13g2_inv_1  decode_s0_b  (.A(s0), .Y(s0_b));
    sg13g2_inv_1  decode_s1_b  (.A(s1), .Y(s1_b));

    // operand B: force-0 slices behind the shared decoder
    wire [7:0] b;

    generate
        for (i = 0; i < 8; i = i + 1) begin : isolate_b
            alder_slice2f0_1 slice (.OP0(b0_q[i]), .OP1(b1_q[i]), .S0(s0), .S0B(s0_b),
                                    .S1(s1), .S1B(s1_b), .GC(gc_q), .OUT(b[i]));
        end
    endgenerate

    // the shared adder, registered
    always @(posedge clk) begin
        sum <= a + b;
    end

endmodule
