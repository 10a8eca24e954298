/* a three-axis constraint of 2 by 2 by 2 values with three rows */
library (shape) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template (del_3_2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.001, 0.1");
    }
    lu_table_template (con_2_2_2) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        variable_3 : related_out_total_output_net_capacitance;
        index_1 ("0.01, 1.0");
        index_2 ("0.01, 1.0");
        index_3 ("0.001, 0.1");
    }
    cell (demo_inv) {
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                rise_constraint (con_2_2_2) {
                    values ("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
            }
        }
    }
}
