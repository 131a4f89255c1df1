// 4-bit magnitude comparator with a select: the greater, equal and less flags of a and b, and the larger
// of the two (or b when sel is low and they are equal) on y.
module cmp4 (
    input  [3:0] a,
    input  [3:0] b,
    input        sel,
    output       gt,
    output       eq,
    output       lt,
    output [3:0] y
);
    assign gt = a > b;
    assign eq = a == b;
    assign lt = a < b;
    assign y  = (sel ? gt : lt) ? a : b;
endmodule
