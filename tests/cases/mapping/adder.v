// 4-bit ripple adder, a bypass mux on its sum and an equality compare

module full_adder (
    input  wire a,
    input  wire b,
    input  wire carry_in,
    output wire sum,
    output wire carry_out
);
    assign sum = a ^ b ^ carry_in;
    assign carry_out = (a & b) | (a & carry_in) | (b & carry_in);
endmodule

module adder (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    input  wire       bypass,
    output wire [3:0] result,
    output wire       carry_out,
    output wire       equal
);
    wire [4:0] carry;
    wire [3:0] sum;

    assign carry[0] = carry_in;

    genvar index;
    generate
        for (index = 0; index < 4; index = index + 1) begin : ripple
            full_adder stage (
                .a(a[index]),
                .b(b[index]),
                .carry_in(carry[index]),
                .sum(sum[index]),
                .carry_out(carry[index + 1])
            );
        end
    endgenerate

    assign carry_out = carry[4];
    assign result = bypass ? b : sum;
    assign equal = &(a ~^ b);
endmodule
