/* second_dlclkp_4.lib: written by `.venv/bin/python tests/cases/second_generate.py`
   from the project's own ngspice runs of the plain sky130_fd_sc_hd__dlclkp_4 at nominal.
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
    cell ("sky130_fd_sc_hd__dlclkp_4") {
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,L H : - : H,H - : - : N";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("GATE") {
            direction : "input";
        }
        pin ("GCLK") {
            direction : "output";
            state_function : "(CLK*M0)";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.1044513828, 0.1116160448, 0.1216786877", \
                        "0.1077352392, 0.1148990933, 0.1249611643", \
                        "0.1126228733, 0.1197859445, 0.1298458333");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.02864163592, 0.03507088987, 0.0449606494", \
                        "0.02864595576, 0.03506976921, 0.04495893185", \
                        "0.02864091751, 0.03506818198, 0.04496317944");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.115986613, 0.1213872599, 0.1284951223", \
                        "0.1213276135, 0.1267264874, 0.1338326322", \
                        "0.1294480905, 0.1348439325, 0.1419471898");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.02, 0.032, 0.05");
                    index_2("0.004, 0.0065, 0.0105");
                    values("0.02391548736, 0.02707183391, 0.03155315162", \
                        "0.02391926921, 0.02707249217, 0.03155607452", \
                        "0.02391924424, 0.02707442606, 0.03155764106");
                }
            }
        }
    }
}
