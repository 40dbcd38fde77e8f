/* -----------------------------------------------------------------------------
   second_dfxtp.lib    synthetic flip-flop library with uneven thresholds
   ----------------------------------------------------------------------------- */
library ("cornereffort_low_vdd") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    default_operating_conditions : "ss_n40C_1v28";
    operating_conditions ("ss_n40C_1v28") {
        voltage : 1.28;
        process : 1.0;
        temperature : -40.0;
    }
    nom_voltage : 1.28;
    nom_temperature : -40.0;
    nom_process : 1.0;
    input_threshold_pct_rise : 45.0;
    input_threshold_pct_fall : 55.0;
    output_threshold_pct_rise : 40.0;
    output_threshold_pct_fall : 60.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 0.5;
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.306, 0.351, 0.801", \
                        "0.315, 0.36, 0.81", \
                        "0.405, 0.45, 0.9");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.3542, 0.3812, 0.6512", \
                        "0.365, 0.392, 0.662", \
                        "0.473, 0.5, 0.77");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0402, 0.1302, 1.0302", \
                        "0.042, 0.132, 1.032", \
                        "0.06, 0.15, 1.05");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0261, 0.0801, 0.6201", \
                        "0.027, 0.081, 0.621", \
                        "0.036, 0.09, 0.63");
                }
            }
        }
    }
}
