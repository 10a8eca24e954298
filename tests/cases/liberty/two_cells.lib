library (demo_two) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.8;
    lu_table_template (del_2_2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("demo_inv") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0017;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.02, 0.9", "0.11, 1.25");
                }
            }
        }
    }
    cell ("demo_nand") {
        area : 5.0;
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : output;
            function : "(!(A&B))";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.03, 0.7", "0.15, 1.1");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_fall ("del_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.04, 0.8", "0.16, 1.2");
                }
            }
        }
    }
    default_wire_load_mode : top;
}
