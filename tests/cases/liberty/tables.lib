/* Well-formed tables of every shape and kind that OpenSTA reads, and a CCS noise table that it does not */
library (tables) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    lu_table_template (del_3_2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.001, 0.1");
    }
    lu_table_template (con_3) {
        variable_1 : related_pin_transition;
        index_1 ("0.01, 0.1, 1.0");
    }
    lu_table_template (con_2_2_2) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        variable_3 : related_out_total_output_net_capacitance;
        index_1 ("0.01, 1.0");
        index_2 ("0.01, 1.0");
        index_3 ("0.001, 0.1");
    }
    lu_table_template (wave_2_3) {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("0.01, 1.0");
        index_2 ("0.0, 0.5, 1.0");
    }
    power_lut_template (pow_2_2) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.0");
        index_2 ("0.001, 0.1");
    }
    output_current_template (ccs_1_1_4) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        variable_3 : time;
    }
    ocv_table_template (ocv_2) {
        variable_1 : path_depth;
        index_1 ("1, 8");
    }
    dc_current_template (dc_2_2) {
        variable_1 : input_voltage;
        variable_2 : output_voltage;
        index_1 ("0.0, 1.8");
        index_2 ("0.0, 1.8");
    }
    normalized_driver_waveform (wave_2_3) {
        values ("0.0, 0.005, 0.01", "0.0, 0.5, 1.0");
    }
    ocv_derate (late_data) {
        ocv_derate_factors (ocv_2) {
            rf_type : rise_and_fall;
            derate_type : late;
            path_type : data;
            values ("1.05, 1.02");
        }
    }
    cell (demo_latch) {
        area : 10.0;
        pin (D) {
            direction : input;
            capacitance : 0.002;
            timing () {
                related_pin : "G";
                timing_type : setup_falling;
                rise_constraint (con_3) {
                    values ("0.1, 0.12, 0.2");
                }
                fall_constraint (con_2_2_2) {
                    values ("0.1, 0.2", "0.3, 0.4", "0.5, 0.6", "0.7, 0.8");
                }
            }
        }
        pin (G) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "G";
                timing_type : rising_edge;
                cell_rise (del_3_2) {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.1, 0.15, 0.3", "0.4, 0.45, 0.6");
                }
                rise_transition (del_3_2) {
                    values ("0.02, 0.3", "0.05, 0.32", "0.3, 0.5");
                }
                cell_fall (scalar) {
                    values ("0.2");
                }
                fall_transition (scalar) {
                    values ("0.1");
                }
                output_current_rise () {
                    vector (ccs_1_1_4) {
                        reference_time : 0.01;
                        index_1 ("0.01");
                        index_2 ("0.001");
                        index_3 ("0.01, 0.02, 0.03, 0.04");
                        values ("0.0, 0.2, 0.1, 0.0");
                    }
                }
            }
            internal_power () {
                related_pin : "G";
                rise_power (pow_2_2) {
                    values ("0.001, 0.002", "0.003, 0.004");
                }
                fall_power (scalar) {
                    values ("0.001");
                }
            }
            ccsn_first_stage () {
                is_needed : true;
                dc_current (dc_2_2) {
                    values ("0.1, 0.0", "0.0, -0.1");
                }
            }
        }
        latch (IQ, IQN) {
            enable : "G";
            data_in : "D";
        }
    }
}
