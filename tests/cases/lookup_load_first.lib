library ("lookup_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }

    /* TEMPLATES */
    lu_table_template ("slew_first_3x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1, 1.0");
        index_2("0.001, 0.004, 0.016, 0.064");
    }
    lu_table_template ("load_first_4x3") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("0.001, 0.004, 0.016, 0.064");
        index_2("0.01, 0.1, 1.0");
    }

    cell ("case_buf") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("slew_first_3x4") {
                    values("0.050, 0.071, 0.153, 0.482", \
                           "0.083, 0.107, 0.190, 0.519", \
                           "0.211, 0.262, 0.371, 0.724");
                }
                rise_transition ("slew_first_3x4") {
                    values("0.021, 0.052, 0.178, 0.690", \
                           "0.034, 0.061, 0.185, 0.697", \
                           "0.140, 0.159, 0.251, 0.741");
                }
                cell_fall ("load_first_4x3") {
                    values("0.040, 0.069, 0.187", \
                           "0.058, 0.088, 0.214", \
                           "0.121, 0.153, 0.286", \
                           "0.372, 0.405, 0.547");
                }
                fall_transition ("load_first_4x3") {
                    values("0.015, 0.028, 0.117", \
                           "0.036, 0.044, 0.129", \
                           "0.128, 0.132, 0.193", \
                           "0.497, 0.499, 0.538");
                }
            }
        }
    }
}
