/* second_dlxtn_1.lib: written by `.venv/bin/python tests/cases/second_generate.py`
   from the project's own ngspice runs of the plain sky130_fd_sc_hd__dlxtn_1 at nominal.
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
    cell ("sky130_fd_sc_hd__dlxtn_1") {
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "!GATE_N";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("GATE_N") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "GATE_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.2668018092, 0.2858235366, 0.3158626056", \
                        "0.2719294857, 0.290949728, 0.3209879934", \
                        "0.2799296558, 0.2989533311, 0.3289922995");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.04954468564, 0.0753884775, 0.117145161", \
                        "0.04953906539, 0.0753927806, 0.1171503736", \
                        "0.0495449563, 0.0753811523, 0.1171479305");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.170519896, 0.1802378678, 0.1943195594", \
                        "0.1756569982, 0.1853773273, 0.1994599579", \
                        "0.1836878174, 0.1934061729, 0.2074889132");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.02558702563, 0.03541436499, 0.05119142778", \
                        "0.02558870908, 0.03541482348, 0.05119142705", \
                        "0.02558587281, 0.03541492204, 0.05118947728");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.2437378957, 0.2627765411, 0.292838586", \
                        "0.2476076077, 0.2666454601, 0.2967086153", \
                        "0.2527524538, 0.2717886959, 0.3018523247");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.04949400608, 0.07536214384, 0.1171381046", \
                        "0.04949626557, 0.07536874265, 0.117141418", \
                        "0.04949790285, 0.07537107486, 0.1171241104");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.1609079842, 0.1706579873, 0.18479755", \
                        "0.1661385577, 0.1758858651, 0.1900265512", \
                        "0.1743022058, 0.1840488758, 0.1981867916");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.02539925843, 0.0352842404, 0.05110888842", \
                        "0.02539962039, 0.03528438123, 0.0511084649", \
                        "0.02540164472, 0.03528438227, 0.05110788462");
                }
            }
        }
    }
}
