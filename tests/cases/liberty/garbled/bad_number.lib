library (garbled) {
    time_unit : "1ns";
    cell (inv) {
        area : 3.75;
        pin (Y) {
            timing () {
                cell_rise (scalar) {
                    values ("0.02, 0.0x3");
                }
            }
        }
    }
}
