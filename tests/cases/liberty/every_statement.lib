/* Small library with every statement form the parser reads */
library (demo_lib) {
    define (def_sim_opt, library, string);
    define(sim_opt,timing,string);
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    revision : 1.0000000000;
    default_wire_load_mode : top;
    simulation : true;
    comment : "quote \" and backslash \\ kept";
    long_text : "first part \
second part";
    exact_value : 0.10000000000000002;
    small_value : 1.42e-05;
    big_value : 2E+20;
    negative : -0.5;
    // a line comment
    no_semicolon : 3.25
    voltage_map ("VPWR", 1.8000000000);
    voltage_map (VGND, 0)
    lu_table_template (del_2_3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    cell ("demo_inv") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.0017;
        }
        pin (Y) {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("del_2_3") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0123, 0.1254372000");
                    values ("0.0356156000, 0.0356383000, 0.0357007000", \
                        "0.1005898, 0.2, 0.30000000000000004");
                }
                fall_transition (scalar) {
                    values ("0.0000000000");
                }
            }
        }
        ff ("IQ", "IQ_N") {
            next_state : "D";
            clocked_on : "CLK";
        }
    }
}
