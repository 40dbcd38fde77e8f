/* second_inv_1.lib: written by `.venv/bin/python tests/cases/second_generate.py`
   from the project's own ngspice runs of the plain sky130_fd_sc_hd__inv_1 at nominal.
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
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.04908556553, 0.0680264877, 0.09792692505", \
                        "0.0542108986, 0.07315142006, 0.103116882", \
                        "0.06225294122, 0.08111660003, 0.1110811443");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.04804332153, 0.07426985598, 0.1162356642", \
                        "0.04803892664, 0.07427549109, 0.1162428052", \
                        "0.0480651204, 0.0742713537, 0.1162436276");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.0259307147, 0.0341203865, 0.04707739833", \
                        "0.03037615909, 0.03858537613, 0.05157045335", \
                        "0.03670735387, 0.04537058447, 0.0583594245");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.01925775932, 0.0298191568, 0.04671242097", \
                        "0.02030162076, 0.0300109639, 0.04671624839", \
                        "0.02358431551, 0.03203046563, 0.0472739866");
                }
            }
        }
    }
}
