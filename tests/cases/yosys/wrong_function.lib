library ("wrong_function") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    cell ("sm_inv_2") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.030, 0.080, 0.130", \
                           "0.040, 0.090, 0.140");
                }
                cell_fall ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.020, 0.070, 0.120", \
                           "0.030, 0.080, 0.130");
                }
                rise_transition ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.020, 0.070, 0.120", \
                           "0.030, 0.080, 0.130");
                }
                fall_transition ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.010, 0.060, 0.110", \
                           "0.020, 0.070, 0.120");
                }
            }
        }
    }
    cell ("sm_nand2_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "A&B";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.030, 0.080, 0.130", \
                           "0.040, 0.090, 0.140");
                }
                cell_fall ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.020, 0.070, 0.120", \
                           "0.030, 0.080, 0.130");
                }
                rise_transition ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.020, 0.070, 0.120", \
                           "0.030, 0.080, 0.130");
                }
                fall_transition ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.010, 0.060, 0.110", \
                           "0.020, 0.070, 0.120");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.030, 0.080, 0.130", \
                           "0.040, 0.090, 0.140");
                }
                cell_fall ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.020, 0.070, 0.120", \
                           "0.030, 0.080, 0.130");
                }
                rise_transition ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.020, 0.070, 0.120", \
                           "0.030, 0.080, 0.130");
                }
                fall_transition ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.010, 0.060, 0.110", \
                           "0.020, 0.070, 0.120");
                }
            }
        }
    }
    cell ("sm_mux2_1") {
        area : 11.2608;
        pin ("A0") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "(A0&!S)|(A1&S)";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.030, 0.080, 0.130", \
                           "0.040, 0.090, 0.140");
                }
                cell_fall ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.020, 0.070, 0.120", \
                           "0.030, 0.080, 0.130");
                }
                rise_transition ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.020, 0.070, 0.120", \
                           "0.030, 0.080, 0.130");
                }
                fall_transition ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.010, 0.060, 0.110", \
                           "0.020, 0.070, 0.120");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.030, 0.080, 0.130", \
                           "0.040, 0.090, 0.140");
                }
                cell_fall ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.020, 0.070, 0.120", \
                           "0.030, 0.080, 0.130");
                }
                rise_transition ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.020, 0.070, 0.120", \
                           "0.030, 0.080, 0.130");
                }
                fall_transition ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.010, 0.060, 0.110", \
                           "0.020, 0.070, 0.120");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.030, 0.080, 0.130", \
                           "0.040, 0.090, 0.140");
                }
                cell_fall ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.020, 0.070, 0.120", \
                           "0.030, 0.080, 0.130");
                }
                rise_transition ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.020, 0.070, 0.120", \
                           "0.030, 0.080, 0.130");
                }
                fall_transition ("del_1_2_3") {
                    index_1("0.01, 0.02");
                    index_2("0.001, 0.003, 0.009");
                    values("0.010, 0.060, 0.110", \
                           "0.020, 0.070, 0.120");
                }
            }
        }
    }
}
