// AND-OR, parity and NAND tree for mapping checks with a written library.
module small (
    input  wire a, b, c, d, e, f, g, h,
    output wire and_or,
    output wire parity,
    output wire nand_tree
);
    assign and_or = (a & b) | (c & d) | e;
    assign parity = a ^ b ^ c ^ f;
    assign nand_tree = ~(~(e & f) & ~(g & h));
endmodule
