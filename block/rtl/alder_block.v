module alder_block (
    input  wire       clk,
    input  wire [7:0] a0,
    input  wire [7:0] a1,
    input  wire [7:0] b0,
    input  wire [7:0] b1,
    input  wire [3:0] c0,
    input  wire [3:0] c1,
    input  wire       sin,
    input  wire       gc,
    output reg  [8:0] sum,
    output reg        all_c
);

    // operand words, select and gating, registered
    reg [7:0] a0_q, a1_q, b0_q, b1_q;
    reg [3:0] c0_q, c1_q;
    reg       sin_q, gc_q;

    always @(posedge clk) begin
        a0_q  <= a0;
        a1_q  <= a1;
        b0_q  <= b0;
        b1_q  <= b1;
        c0_q  <= c0;
        c1_q  <= c1;
        sin_q <= sin;
        gc_q  <= gc;
    end

    // operand A: own-decoder force-0 muxes, the low half at drive 1 and the high half
    // at drive 2, so that the block places and routes both drives
    wire [7:0] a;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : isolate_a
            alder_mux2f0_1 mux (.OP0(a0_q[i]), .OP1(a1_q[i]), .SIN(sin_q), .GC(gc_q), .OUT(a[i]));
        end
        for (i = 4; i < 8; i = i + 1) begin : isolate_a_drive2
            alder_mux2f0_2 mux (.OP0(a0_q[i]), .OP1(a1_q[i]), .SIN(sin_q), .GC(gc_q), .OUT(a[i]));
        end
    endgenerate

    // the shared decoder of operands B and C; GCB drives the force-1 slices' MP1
    wire s0, s1, s0_b, s1_b, gc_b;

    alder_gcdec_1 decode (.SIN(sin_q), .GC(gc_q), .S0(s0), .S0B(s0_b), .S1(s1), .S1B(s1_b),
                          .GCB(gc_b));

    // operand B: force-0 slices behind the shared decoder
    wire [7:0] b;

    generate
        for (i = 0; i < 8; i = i + 1) begin : isolate_b
            alder_slice2f0_1 slice (.OP0(b0_q[i]), .OP1(b1_q[i]), .S0(s0), .S0B(s0_b),
                                    .S1(s1), .S1B(s1_b), .GC(gc_q), .OUT(b[i]));
        end
    endgenerate

    // operand C: force-1, so that the AND behind it holds 1 while gated; two slices on
    // the shared decoder, GCB among its outputs, and two own-decoder muxes
    wire [3:0] c;

    generate
        for (i = 0; i < 2; i = i + 1) begin : isolate_c
            alder_slice2f1_1 slice (.OP0(c0_q[i]), .OP1(c1_q[i]), .S0(s0), .S0B(s0_b),
                                    .S1(s1), .S1B(s1_b), .GCB(gc_b), .OUT(c[i]));
        end
        for (i = 2; i < 4; i = i + 1) begin : isolate_c_own
            alder_mux2f1_1 mux (.OP0(c0_q[i]), .OP1(c1_q[i]), .SIN(sin_q), .GC(gc_q), .OUT(c[i]));
        end
    endgenerate

    // the shared adder and the AND of C, registered
    always @(posedge clk) begin
        sum   <= a + b;
        all_c <= &c;
    end

endmodule
