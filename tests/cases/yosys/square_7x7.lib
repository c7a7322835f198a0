library ("square_7x7") {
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
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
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
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2("0.001, 0.003, 0.009, 0.027, 0.081, 0.243, 0.729");
                    values("0.030, 0.080, 0.130, 0.180, 0.230, 0.280, 0.330", \
                           "0.040, 0.090, 0.140, 0.190, 0.240, 0.290, 0.340", \
                           "0.050, 0.100, 0.150, 0.200, 0.250, 0.300, 0.350", \
                           "0.060, 0.110, 0.160, 0.210, 0.260, 0.310, 0.360", \
                           "0.070, 0.120, 0.170, 0.220, 0.270, 0.320, 0.370", \
                           "0.080, 0.130, 0.180, 0.230, 0.280, 0.330, 0.380", \
                           "0.090, 0.140, 0.190, 0.240, 0.290, 0.340, 0.390");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2("0.001, 0.003, 0.009, 0.027, 0.081, 0.243, 0.729");
                    values("0.020, 0.070, 0.120, 0.170, 0.220, 0.270, 0.320", \
                           "0.030, 0.080, 0.130, 0.180, 0.230, 0.280, 0.330", \
                           "0.040, 0.090, 0.140, 0.190, 0.240, 0.290, 0.340", \
                           "0.050, 0.100, 0.150, 0.200, 0.250, 0.300, 0.350", \
                           "0.060, 0.110, 0.160, 0.210, 0.260, 0.310, 0.360", \
                           "0.070, 0.120, 0.170, 0.220, 0.270, 0.320, 0.370", \
                           "0.080, 0.130, 0.180, 0.230, 0.280, 0.330, 0.380");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2("0.001, 0.003, 0.009, 0.027, 0.081, 0.243, 0.729");
                    values("0.020, 0.070, 0.120, 0.170, 0.220, 0.270, 0.320", \
                           "0.030, 0.080, 0.130, 0.180, 0.230, 0.280, 0.330", \
                           "0.040, 0.090, 0.140, 0.190, 0.240, 0.290, 0.340", \
                           "0.050, 0.100, 0.150, 0.200, 0.250, 0.300, 0.350", \
                           "0.060, 0.110, 0.160, 0.210, 0.260, 0.310, 0.360", \
                           "0.070, 0.120, 0.170, 0.220, 0.270, 0.320, 0.370", \
                           "0.080, 0.130, 0.180, 0.230, 0.280, 0.330, 0.380");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2("0.001, 0.003, 0.009, 0.027, 0.081, 0.243, 0.729");
                    values("0.010, 0.060, 0.110, 0.160, 0.210, 0.260, 0.310", \
                           "0.020, 0.070, 0.120, 0.170, 0.220, 0.270, 0.320", \
                           "0.030, 0.080, 0.130, 0.180, 0.230, 0.280, 0.330", \
                           "0.040, 0.090, 0.140, 0.190, 0.240, 0.290, 0.340", \
                           "0.050, 0.100, 0.150, 0.200, 0.250, 0.300, 0.350", \
                           "0.060, 0.110, 0.160, 0.210, 0.260, 0.310, 0.360", \
                           "0.070, 0.120, 0.170, 0.220, 0.270, 0.320, 0.370");
                }
            }
        }
    }
}
