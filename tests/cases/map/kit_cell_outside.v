// One instance of a kit cell that the written library does not hold.
module kit_cell_outside (
    input  wire a, b,
    output wire y
);
    sky130_fd_sc_hd__nor2_1 gate (.A(a), .B(b), .Y(y));
endmodule
