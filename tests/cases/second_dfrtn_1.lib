/* second_dfrtn_1.lib: written by `.venv/bin/python tests/cases/second_generate.py`
   from the project's own ngspice runs of the plain sky130_fd_sc_hd__dfrtn_1 at nominal.
   Do not edit. */
library ("second_nominal") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfrtn_1") {
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "!CLK_N";
            next_state : "D";
        }
        pin ("CLK_N") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.1376343415, 0.1513129357, 0.1690500898", \
                        "0.1428489146, 0.1565281119, 0.1742655287", \
                        "0.1509174698, 0.1645905814, 0.1823257299");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.03891128081, 0.04876977879, 0.06260814675", \
                        "0.03891131573, 0.04877172603, 0.06260820154", \
                        "0.03891250834, 0.04877273377, 0.06260819534");
                }
            }
        }
    }
}
