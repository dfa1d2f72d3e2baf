library ("tiny") {
    define(tiny_note, library, string);
    define(default_tiny_mode, library, string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    tiny_note : "made-up numbers";
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 45.0;
    output_threshold_pct_rise : 55.0;
    output_threshold_pct_fall : 60.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 10.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_derate_from_library : 0.5;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_max_transition : 1.5;
    default_tiny_mode : "loose";
    default_wire_load_mode : top;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.95;
        process : 1.0;
        temperature : -40.0;
    }
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }

    /* TEMPLATES */
    lu_table_template ("del_3x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1, 1.0");
        index_2("0.001, 0.01");
    }
    lu_table_template ("load_first_2x3") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("0.002, 0.02");
        index_2("0.02, 0.2, 2.0");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.01, 1.0");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.006, 0.013", \
            "0.0, 0.7, 1.4");
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);

    cell ("tiny_buf") {
        area : 3.75;
        cell_footprint : "tiny_buf";
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
            rise_capacitance : 0.0022;
            fall_capacitance : 0.0020;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.33;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_3x2") {
                    values("0.11, 0.12", "0.21, 0.23", "0.31, 0.34");
                }
                rise_transition ("del_3x2") {
                    index_1("0.02, 0.2, 2.0");
                    index_2("0.003, 0.03");
                    values("0.041, 0.052", \
                        "0.063, 0.074", \
                        "0.085, 0.096");
                }
                cell_fall ("load_first_2x3") {
                    values("1.1, 1.2, 1.3", "2.1, 2.2, 2.3");
                }
                fall_transition ("load_first_2x3") {
                    index_1("0.004, 0.04");
                    index_2("0.05, 0.5, 5.0");
                    values("0.5, 0.6, 0.7", \
                           "0.8, 0.9, 1.05");
                }
            }
        }
    }

    cell ("tiny_xnor2") {
        area : 8.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0041;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B) | (A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "!B";
                cell_rise ("del_3x2") {
                    values("3.11, 3.12", "3.21, 3.23", "3.31, 3.34");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "B";
                cell_rise ("del_3x2") {
                    values("4.11, 4.12", "4.21, 4.23", "4.31, 4.34");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("del_3x2") {
                    values("5.11, 5.12", "5.21, 5.23", "5.31, 5.34");
                }
            }
        }
    }
}
