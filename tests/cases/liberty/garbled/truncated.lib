library (garbled) {
    time_unit : "1ns";
    cell (inv) {
        pin (Y) {
            timing () {
                cell_rise (del_1_7_7) {
                    index_1 ("0.01, 0.02");
