/* -----------------------------------------------------------------------------
   kit_tables.lib    one cell with 2x2 delay and transition tables
   ----------------------------------------------------------------------------- */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");

    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }

    cell ("case_inv") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.05");
                    values("0.10, 0.20", \
                           "0.30, 0.40");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.05");
                    values("0.11, 0.21", \
                           "0.31, 0.41");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.05");
                    values("0.05, 0.15", \
                           "0.25, 0.35");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.0005, 0.05");
                    values("0.06, 0.16", \
                           "0.26, 0.36");
                }
            }
        }
    }
}
