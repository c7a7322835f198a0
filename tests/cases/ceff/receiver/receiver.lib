/* a test input of the receiver loads of smceff: the header of the project's libraries, and the cells of nets an and
   m reduced to what the engine reads; every table and capacitance in it is made up for the tests, not characterised */
library ("receiver_test") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    receiver_capacitance_rise_threshold_pct ("0, 50, 100");
    receiver_capacitance_fall_threshold_pct ("100, 50, 0");
    lu_table_template ("del_1_5_6") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("recv_1_7") {
        variable_1 : "input_net_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sm_inv_2") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0039;
            rise_capacitance : 0.0039;
            fall_capacitance : 0.0039;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_6") {
                    index_1("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.015, 0.04, 0.3");
                    values("0.0172525, 0.02551, 0.04753, 0.097075, 0.2347, 1.666", \
                           "0.0272625, 0.03555, 0.05765, 0.107375, 0.2455, 1.682", \
                           "0.0648, 0.0732, 0.0956, 0.146, 0.286, 1.742", \
                           "0.1649, 0.1736, 0.1968, 0.249, 0.394, 1.902", \
                           "0.390125, 0.3995, 0.4245, 0.48075, 0.637, 2.262");
                }
                cell_fall ("del_1_5_6") {
                    index_1("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.015, 0.04, 0.3");
                    values("0.014052, 0.020658, 0.038274, 0.07791, 0.18801, 1.33305", \
                           "0.02306, 0.02969, 0.04737, 0.08715, 0.19765, 1.34685", \
                           "0.05684, 0.06356, 0.08148, 0.1218, 0.2338, 1.3986", \
                           "0.14692, 0.15388, 0.17244, 0.2142, 0.3302, 1.5366", \
                           "0.3496, 0.3571, 0.3771, 0.4221, 0.5471, 1.8471");
                }
                rise_transition ("del_1_5_6") {
                    index_1("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.015, 0.04, 0.3");
                    values("0.0146535, 0.026214, 0.057042, 0.126405, 0.31908, 2.3229", \
                           "0.0178675, 0.02947, 0.06041, 0.130025, 0.3234, 2.3345", \
                           "0.02992, 0.04168, 0.07304, 0.1436, 0.3396, 2.378", \
                           "0.06206, 0.07424, 0.10672, 0.1798, 0.3828, 2.494", \
                           "0.134375, 0.1475, 0.1825, 0.26125, 0.48, 2.755");
                }
                fall_transition ("del_1_5_6") {
                    index_1("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.015, 0.04, 0.3");
                    values("0.0118028, 0.0210512, 0.0457136, 0.101204, 0.255344, 1.8584", \
                           "0.014694, 0.023976, 0.048728, 0.10442, 0.25912, 1.868", \
                           "0.025536, 0.034944, 0.060032, 0.11648, 0.27328, 1.904", \
                           "0.054448, 0.064192, 0.090176, 0.14864, 0.31104, 2", \
                           "0.1195, 0.13, 0.158, 0.221, 0.396, 2.216");
                }
            }
        }
    }
    cell ("sm_nand2_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.00224;
            rise_capacitance : 0.00224;
            fall_capacitance : 0.00224;
            receiver_capacitance () {
                receiver_capacitance1_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.0019, 0.00190682, 0.00191678, 0.00192843, 0.00194132, 0.00195523, 0.00197");
                }
                receiver_capacitance1_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00186, 0.00186779, 0.00187918, 0.00189249, 0.00190722, 0.00192312, 0.00194");
                }
                receiver_capacitance2_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00152, 0.00152545, 0.00153343, 0.00154274, 0.00155306, 0.00156418, 0.001576");
                }
                receiver_capacitance2_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.001488, 0.00149423, 0.00150334, 0.00151399, 0.00152578, 0.00153849, 0.001552");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002175;
            rise_capacitance : 0.00219;
            fall_capacitance : 0.00216;
            receiver_capacitance () {
                receiver_capacitance1_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00184, 0.00184682, 0.00185678, 0.00186843, 0.00188132, 0.00189523, 0.00191");
                }
                receiver_capacitance1_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00181, 0.00181682, 0.00182678, 0.00183843, 0.00185132, 0.00186523, 0.00188");
                }
                receiver_capacitance2_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.001472, 0.00147745, 0.00148543, 0.00149474, 0.00150506, 0.00151618, 0.001528");
                }
                receiver_capacitance2_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.001448, 0.00145345, 0.00146143, 0.00147074, 0.00148106, 0.00149218, 0.001504");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                receiver_capacitance1_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00262, 0.00265797, 0.0027135, 0.00277839, 0.00285022, 0.0029277, 0.00301");
                }
                receiver_capacitance1_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00255, 0.00258992, 0.00264829, 0.00271651, 0.00279203, 0.00287348, 0.00296");
                }
                receiver_capacitance2_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.002096, 0.00212638, 0.0021708, 0.00222271, 0.00228018, 0.00234216, 0.002408");
                }
                receiver_capacitance2_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00204, 0.00207194, 0.00211864, 0.00217321, 0.00223362, 0.00229878, 0.002368");
                }
            }
        }
    }
    cell ("sm_a21oi_1") {
        pin ("A1") {
            direction : "input";
            capacitance : 0.00229;
            rise_capacitance : 0.00228;
            fall_capacitance : 0.0023;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.002235;
            rise_capacitance : 0.00224;
            fall_capacitance : 0.00223;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.00208;
            rise_capacitance : 0.00208;
            fall_capacitance : 0.00208;
            receiver_capacitance () {
                receiver_capacitance1_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00171, 0.00171682, 0.00172678, 0.00173843, 0.00175132, 0.00176523, 0.00178");
                }
                receiver_capacitance1_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00168, 0.00168779, 0.00169918, 0.00171249, 0.00172722, 0.00174312, 0.00176");
                }
                receiver_capacitance2_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.001368, 0.00137345, 0.00138143, 0.00139074, 0.00140106, 0.00141218, 0.001424");
                }
                receiver_capacitance2_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.001344, 0.00135023, 0.00135934, 0.00136999, 0.00138178, 0.00139449, 0.001408");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1&A2)|B1)";
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!A2";
                receiver_capacitance1_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.0024, 0.00243116, 0.00247672, 0.00252996, 0.0025889, 0.00265247, 0.00272");
                }
                receiver_capacitance1_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00236, 0.00239213, 0.00243911, 0.00249402, 0.0025548, 0.00262036, 0.00269");
                }
                receiver_capacitance2_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00192, 0.00194493, 0.00198137, 0.00202397, 0.00207112, 0.00212198, 0.002176");
                }
                receiver_capacitance2_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.001888, 0.0019137, 0.00195129, 0.00199522, 0.00204384, 0.00209629, 0.002152");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&A2";
                receiver_capacitance1_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00249, 0.0025231, 0.00257151, 0.00262808, 0.00269071, 0.00275825, 0.00283");
                }
                receiver_capacitance1_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00244, 0.00247408, 0.00252391, 0.00258214, 0.00264661, 0.00271614, 0.00279");
                }
                receiver_capacitance2_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.001992, 0.00201848, 0.00205721, 0.00210247, 0.00215256, 0.0022066, 0.002264");
                }
                receiver_capacitance2_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.001952, 0.00197926, 0.00201913, 0.00206572, 0.00211729, 0.00217291, 0.002232");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A1&!A2";
                receiver_capacitance1_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00254, 0.00257408, 0.00262391, 0.00268214, 0.00274661, 0.00281614, 0.00289");
                }
                receiver_capacitance1_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.0025, 0.00253408, 0.00258391, 0.00264214, 0.00270661, 0.00277614, 0.00285");
                }
                receiver_capacitance2_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.002032, 0.00205926, 0.00209913, 0.00214572, 0.00219729, 0.00225291, 0.002312");
                }
                receiver_capacitance2_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.002, 0.00202726, 0.00206713, 0.00211372, 0.00216529, 0.00222091, 0.00228");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                receiver_capacitance1_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00258, 0.00261505, 0.00266631, 0.00272621, 0.00279251, 0.00286403, 0.00294");
                }
                receiver_capacitance1_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00253, 0.00256603, 0.0026187, 0.00268027, 0.00274842, 0.00282192, 0.0029");
                }
                receiver_capacitance2_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.002064, 0.00209204, 0.00213305, 0.00218096, 0.00223401, 0.00229123, 0.002352");
                }
                receiver_capacitance2_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.002024, 0.00205282, 0.00209496, 0.00214421, 0.00219873, 0.00225754, 0.00232");
                }
            }
        }
    }
    cell ("sm_mux2_1") {
        pin ("A0") {
            direction : "input";
            capacitance : 0.00155;
            rise_capacitance : 0.00155;
            fall_capacitance : 0.00155;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.00155;
            rise_capacitance : 0.00155;
            fall_capacitance : 0.00155;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.00269;
            rise_capacitance : 0.00269;
            fall_capacitance : 0.00269;
        }
        pin ("X") {
            direction : "output";
            function : "(A0&!S)|(A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_6") {
                    index_1("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.015, 0.04, 0.3");
                    values("0.0640025, 0.07001, 0.08603, 0.122075, 0.2222, 1.2635", \
                           "0.0720125, 0.07805, 0.09415, 0.130375, 0.231, 1.2775", \
                           "0.10205, 0.1082, 0.1246, 0.1615, 0.264, 1.33", \
                           "0.18215, 0.1886, 0.2058, 0.2445, 0.352, 1.47", \
                           "0.362375, 0.3695, 0.3885, 0.43125, 0.55, 1.785");
                }
                cell_fall ("del_1_5_6") {
                    index_1("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.015, 0.04, 0.3");
                    values("0.051402, 0.056208, 0.069024, 0.09786, 0.17796, 1.011", \
                           "0.05861, 0.06344, 0.07632, 0.1053, 0.1858, 1.023", \
                           "0.08564, 0.09056, 0.10368, 0.1332, 0.2152, 1.068", \
                           "0.15772, 0.16288, 0.17664, 0.2076, 0.2936, 1.188", \
                           "0.3199, 0.3256, 0.3408, 0.375, 0.47, 1.458");
                }
                rise_transition ("del_1_5_6") {
                    index_1("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.015, 0.04, 0.3");
                    values("0.0234035, 0.031814, 0.054242, 0.104705, 0.24488, 1.7027", \
                           "0.0258175, 0.03427, 0.05681, 0.107525, 0.2484, 1.7135", \
                           "0.03487, 0.04348, 0.06644, 0.1181, 0.2616, 1.754", \
                           "0.05901, 0.06804, 0.09212, 0.1463, 0.2968, 1.862", \
                           "0.113325, 0.1233, 0.1499, 0.20975, 0.376, 2.105");
                }
                fall_transition ("del_1_5_6") {
                    index_1("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.015, 0.04, 0.3");
                    values("0.0187828, 0.0255112, 0.0434536, 0.083824, 0.195964, 1.36222", \
                           "0.020954, 0.027716, 0.045748, 0.08632, 0.19902, 1.3711", \
                           "0.029096, 0.035984, 0.054352, 0.09568, 0.21048, 1.4044", \
                           "0.050808, 0.058032, 0.077296, 0.12064, 0.24104, 1.4932", \
                           "0.09966, 0.10764, 0.12892, 0.1768, 0.3098, 1.693");
                }
            }
        }
    }
    cell ("sm_buf_8") {
        pin ("A") {
            direction : "input";
            capacitance : 0.00464;
            rise_capacitance : 0.00464;
            fall_capacitance : 0.00464;
            receiver_capacitance () {
                receiver_capacitance1_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.0041, 0.00411266, 0.00413117, 0.0041528, 0.00417674, 0.00420257, 0.00423");
                }
                receiver_capacitance1_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00405, 0.00406363, 0.00408356, 0.00410686, 0.00413264, 0.00416046, 0.00419");
                }
                receiver_capacitance2_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00328, 0.00329013, 0.00330493, 0.00332224, 0.00334139, 0.00336205, 0.003384");
                }
                receiver_capacitance2_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00324, 0.0032509, 0.00326685, 0.00328549, 0.00330611, 0.00332837, 0.003352");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_6") {
                    index_1("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.015, 0.04, 0.3");
                    values("0.0516025, 0.05341, 0.05823, 0.069075, 0.0992, 0.4125", \
                           "0.0556125, 0.05745, 0.06235, 0.073375, 0.104, 0.4225", \
                           "0.07065, 0.0726, 0.0778, 0.0895, 0.122, 0.46", \
                           "0.11075, 0.113, 0.119, 0.1325, 0.17, 0.56", \
                           "0.200975, 0.2039, 0.2117, 0.22925, 0.278, 0.785");
                }
                cell_fall ("del_1_5_6") {
                    index_1("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.015, 0.04, 0.3");
                    values("0.041382, 0.042828, 0.046684, 0.05536, 0.07946, 0.3301", \
                           "0.04499, 0.04646, 0.05038, 0.0592, 0.0837, 0.3385", \
                           "0.05852, 0.06008, 0.06424, 0.0736, 0.0996, 0.37", \
                           "0.0946, 0.0964, 0.1012, 0.112, 0.142, 0.454", \
                           "0.17578, 0.17812, 0.18436, 0.1984, 0.2374, 0.643");
                }
                rise_transition ("del_1_5_6") {
                    index_1("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.015, 0.04, 0.3");
                    values("0.0211535, 0.023714, 0.030542, 0.045905, 0.08858, 0.5324", \
                           "0.0223675, 0.02497, 0.03191, 0.047525, 0.0909, 0.542", \
                           "0.02692, 0.02968, 0.03704, 0.0536, 0.0996, 0.578", \
                           "0.03906, 0.04224, 0.05072, 0.0698, 0.1228, 0.674", \
                           "0.066375, 0.0705, 0.0815, 0.10625, 0.175, 0.89");
                }
                fall_transition ("del_1_5_6") {
                    index_1("0.01, 0.05, 0.2, 0.6, 1.5");
                    index_2("0.0005, 0.002, 0.006, 0.015, 0.04, 0.3");
                    values("0.0169528, 0.0190012, 0.0244636, 0.036754, 0.070894, 0.42595", \
                           "0.018044, 0.020126, 0.025678, 0.03817, 0.07287, 0.43375", \
                           "0.022136, 0.024344, 0.030232, 0.04348, 0.08028, 0.463", \
                           "0.033048, 0.035592, 0.042376, 0.05764, 0.10004, 0.541", \
                           "0.0576, 0.0609, 0.0697, 0.0895, 0.1445, 0.7165");
                }
                receiver_capacitance1_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00488, 0.00492187, 0.00498309, 0.00505463, 0.00513383, 0.00521926, 0.00531");
                }
                receiver_capacitance1_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.0048, 0.00484479, 0.00491028, 0.00498682, 0.00507154, 0.00516293, 0.00526");
                }
                receiver_capacitance2_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.003904, 0.00393749, 0.00398647, 0.00404371, 0.00410707, 0.00417541, 0.004248");
                }
                receiver_capacitance2_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00384, 0.00387583, 0.00392822, 0.00398945, 0.00405723, 0.00413034, 0.004208");
                }
            }
        }
    }
    cell ("sm_tbuf_4") {
        pin ("A") {
            direction : "input";
            capacitance : 0.00232;
            rise_capacitance : 0.00232;
            fall_capacitance : 0.00232;
            receiver_capacitance () {
                receiver_capacitance1_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00195, 0.00195779, 0.00196918, 0.00198249, 0.00199722, 0.00201312, 0.00203");
                }
                receiver_capacitance1_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00191, 0.00191779, 0.00192918, 0.00194249, 0.00195722, 0.00197312, 0.00199");
                }
                receiver_capacitance2_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00156, 0.00156623, 0.00157534, 0.00158599, 0.00159778, 0.00161049, 0.001624");
                }
                receiver_capacitance2_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.001528, 0.00153423, 0.00154334, 0.00155399, 0.00156578, 0.00157849, 0.001592");
                }
            }
        }
        pin ("EN") {
            direction : "input";
            capacitance : 0.004865;
            rise_capacitance : 0.00486;
            fall_capacitance : 0.00487;
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "!EN";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                receiver_capacitance1_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00266, 0.00269505, 0.00274631, 0.00280621, 0.00287251, 0.00294403, 0.00302");
                }
                receiver_capacitance1_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.00259, 0.002627, 0.0026811, 0.00274433, 0.00281432, 0.00288981, 0.00297");
                }
                receiver_capacitance2_rise ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.002128, 0.00215604, 0.00219705, 0.00224496, 0.00229801, 0.00235523, 0.002416");
                }
                receiver_capacitance2_fall ("recv_1_7") {
                    index_1("0.01, 0.023, 0.0531, 0.123, 0.284, 0.656, 1.5");
                    values("0.002072, 0.0021016, 0.00214488, 0.00219546, 0.00225145, 0.00231185, 0.002376");
                }
            }
        }
    }
}
