library (sta_warning) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    cell ("demo_inv") {
        area : 3.75;
        pin ("A") {
            direction : sideways;
            capacitance : 0.0017;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
        }
    }
}
