/* -----------------------------------------------------------------------------
   kit_header.lib    small kit header with one cell
   ----------------------------------------------------------------------------- */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "ff");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }

    /* templates */
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("constraint_2") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    voltage_map("VGND", 0.0);
    voltage_map("VPWR", 1.8);
    input_threshold_pct_fall      : 55.0;
    input_threshold_pct_rise      : 45.0;
    nom_process                   : 1.0;
    nom_temperature               : 25.0;
    nom_voltage                   : 1.8;
    output_threshold_pct_fall     : 60.0;
    output_threshold_pct_rise     : 40.0;
    slew_derate_from_library      : 0.5;
    slew_lower_threshold_pct_fall : 30.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_upper_threshold_pct_rise : 90.0;

    cell ("case_buf") {
        pin ("A") {
            direction : "input";
            timing () {
                related_pin : "A";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_2") {
                    index_1("0.1, 0.4");
                    values("0.7, 0.8");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("del_1_2_3") {
                    index_1("0.1, 0.4");
                    index_2("0.001, 0.01, 0.1");
                    values("1.0, 2.0, 3.0", \
                           "4.0, 5.0, 6.0");
                }
            }
        }
    }
}
