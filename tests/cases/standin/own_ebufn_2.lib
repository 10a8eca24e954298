library ("sky130_fd_sc_hd__tt_025C_1v80") {
    define (def_sim_opt, library, string);
    define (default_arc_mode, library, string);
    define (default_constraint_arc_mode, library, string);
    define (driver_model, library, string);
    define (leakage_sim_opt, library, string);
    define (min_pulse_width_mode, library, string);
    define (simulator, library, string);
    define (switching_power_split_model, library, string);
    define (sim_opt, timing, string);
    define (violation_delay_degrade_pct, timing, string);
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    revision : 1.0;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_max_transition : 1.5;
    default_output_pin_cap : 0.0;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    wire_load ("Small") {
        capacitance : 1.42e-5;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length (1.0, 23.2746);
        fanout_length (2.0, 32.1136);
        fanout_length (3.0, 48.4862);
        fanout_length (4.0, 64.0974);
        fanout_length (5.0, 86.2649);
        fanout_length (6.0, 84.2649);
    }
    wire_load ("Medium") {
        capacitance : 1.42e-5;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length (1.0, 23.2746);
        fanout_length (2.0, 32.1136);
        fanout_length (3.0, 48.4862);
        fanout_length (4.0, 64.0974);
        fanout_length (5.0, 86.2649);
        fanout_length (6.0, 84.2649);
    }
    wire_load ("Large") {
        capacitance : 1.42e-5;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length (1.0, 23.2746);
        fanout_length (2.0, 32.1136);
        fanout_length (3.0, 48.4862);
        fanout_length (4.0, 64.0974);
        fanout_length (5.0, 86.2649);
        fanout_length (6.0, 84.2649);
    }
    wire_load ("Huge") {
        capacitance : 1.42e-5;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length (1.0, 23.2746);
        fanout_length (2.0, 32.1136);
        fanout_length (3.0, 48.4862);
        fanout_length (4.0, 64.0974);
        fanout_length (5.0, 86.2649);
        fanout_length (6.0, 84.2649);
    }
    default_wire_load : "Small";
    default_wire_load_mode : top;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1 ("1.0, 2.0, 3.0");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1.0, 2.0");
        index_2 ("1.0, 2.0");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1.0, 2.0, 3.0");
        index_2 ("1.0, 2.0, 3.0");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2 ("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values ("0.0, 0.0083333333, 0.016666667", \
            "0.0, 0.019208818, 0.038417635", \
            "0.0, 0.04427744, 0.088554881", \
            "0.0, 0.10206207, 0.20412415", \
            "0.0, 0.23525901, 0.47051801", \
            "0.0, 0.41666667, 0.83333333", \
            "0.0, 0.54228568, 1.0845714", \
            "0.0, 1.25, 2.5");
    }
    library_features ("report_delay_calculation");
    voltage_map ("VSS", 0.0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    min_pulse_width_mode : "max";
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    simulation : "true";
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    switching_power_split_model : "true";
    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 11.2608;
        cell_footprint : "sky130_fd_sc_hd__ebufn";
        cell_leakage_power : 0.003358703;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.001818;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.001744;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001893;
        }
        pin ("TE_B") {
            capacitance : 0.004083;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.003755;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00441;
        }
        pin ("Z") {
            capacitance : 0.003;
            direction : "output";
            function : "(A)";
            max_capacitance : 0.125437;
            max_transition : 1.515489;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.0032537, 0.00590717, 0.0106732");
                    values ("0.0991788, 0.1143859, 0.1326696", \
                        "0.1310277, 0.1461144, 0.1643385", \
                        "0.1978014, 0.2144254, 0.2334569");
                }
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.0032537, 0.00590717, 0.0106732");
                    values ("0.07694822, 0.1010662, 0.1414491", \
                        "0.09899568, 0.1225041, 0.1623365", \
                        "0.1297232, 0.1531931, 0.1924622");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.0032537, 0.00590717, 0.0106732");
                    values ("0.0155005, 0.0255131, 0.0416715", \
                        "0.0155303, 0.025632, 0.0417831", \
                        "0.0196866, 0.0293284, 0.0443936");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.0032537, 0.00590717, 0.0106732");
                    values ("0.0266692, 0.055371, 0.106972", \
                        "0.0275091, 0.0556153, 0.106984", \
                        "0.0302897, 0.0569887, 0.107725");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.0032537, 0.00590717, 0.0106732");
                    values ("0.0697926, 0.08137287, 0.09768156", \
                        "0.099651, 0.1116956, 0.1281598", \
                        "0.1488774, 0.1630866, 0.1808287");
                }
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.0032537, 0.00590717, 0.0106732");
                    values ("0.05690346, 0.0783721, 0.1159597", \
                        "0.07976612, 0.1049037, 0.1430659", \
                        "0.1179995, 0.1534306, 0.2012971");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.0032537, 0.00590717, 0.0106732");
                    values ("0.01026, 0.0219096, 0.0397227", \
                        "0.0111933, 0.0223958, 0.039922", \
                        "0.0145736, 0.0252487, 0.0420895");
                }
                related_pin : "TE_B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0531329, 0.1224745, 0.2823108");
                    index_2 ("0.0032537, 0.00590717, 0.0106732");
                    values ("0.0274781, 0.055389, 0.106946", \
                        "0.0343495, 0.0596806, 0.108227", \
                        "0.0510832, 0.0790277, 0.123162");
                }
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            rise_capacitance : 0.0025;
            fall_capacitance : 0.003;
        }
    }
}
