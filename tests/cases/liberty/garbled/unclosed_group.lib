library (garbled) {
    time_unit : "1ns";
    cell (inv) {
        area : 3.75;
        pin (A) {
            direction : input;
        }
}
