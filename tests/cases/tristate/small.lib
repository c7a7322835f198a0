/* made-up numbers for the three-state check's unit tests; no cell was simulated for them */
library ("made_up__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    lu_table_template ("del_1_3_3") {
        index_1 ("0.01, 0.1, 1");
        index_2 ("0.005, 0.02, 0.1");
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("made_up_tbuf") {
        area : 10.0;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
        }
        pin ("TE_B") {
            capacitance : 0.006;
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            rise_capacitance : 0.004;
            fall_capacitance : 0.006;
            capacitance : 0.005;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.005, 0.02, 0.1");
                    values ("0.05, 0.07, 0.2", "0.08, 0.1, 0.23", "0.3, 0.33, 0.5");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.005, 0.02, 0.1");
                    values ("0.06, 0.08, 0.21", "0.09, 0.11, 0.24", "0.31, 0.34, 0.51");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.005, 0.02, 0.1");
                    values ("0.02, 0.05, 0.3", "0.04, 0.07, 0.32", "0.2, 0.22, 0.45");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.005, 0.02, 0.1");
                    values ("0.02, 0.04, 0.2", "0.04, 0.06, 0.22", "0.2, 0.21, 0.35");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.005, 0.02, 0.1");
                    values ("0.07, 0.09, 0.22", "0.1, 0.12, 0.25", "0.35, 0.38, 0.55");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.005, 0.02, 0.1");
                    values ("0.06, 0.08, 0.2", "0.09, 0.11, 0.23", "0.33, 0.36, 0.52");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.005, 0.02, 0.1");
                    values ("0.02, 0.05, 0.3", "0.04, 0.07, 0.32", "0.2, 0.22, 0.45");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.005, 0.02, 0.1");
                    values ("0.02, 0.04, 0.2", "0.04, 0.06, 0.22", "0.2, 0.21, 0.35");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.005, 0.02, 0.1");
                    values ("0.04, 0.05, 0.06", "0.07, 0.08, 0.09", "0.2, 0.21, 0.22");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.005, 0.02, 0.1");
                    values ("0.03, 0.04, 0.05", "0.02, 0.03, 0.04", "-0.05, -0.04, -0.03");
                }
                rise_transition ("scalar") {
                    values ("0.0");
                }
                fall_transition ("scalar") {
                    values ("0.0");
                }
            }
        }
    }
}
