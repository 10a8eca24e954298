// One instance of a cell that no library holds.
module outside_cell (
    input  wire a, b,
    output wire y
);
    nokit_nand2 gate (.A(a), .B(b), .Y(y));
endmodule
