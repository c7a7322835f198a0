/* written by smchar merge, conventions read from the kit library sky130_fd_sc_hd__tt_025C_1v80 (kit sky130hd, corner tt_025C_1v80) */
library ("sm_cells__tt_025C_1v80") {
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
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    default_max_transition : 1.5;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    default_leakage_power_density : 0;
    default_cell_leakage_power : 0;
    voltage_map("KAPWR", 1.8);
    voltage_map("LOWLVPWR", 1.8);
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    voltage_map("VPWRIN", 1.8);
    voltage_map("VSS", 0);
    lu_table_template ("del_1_14_16") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
    }
    lu_table_template ("del_1_14_18") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
    }
    lu_table_template ("del_1_15_19") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
        index_2("0, 0.5, 1");
        values("0, 0.008333333333, 0.01666666667", \
            "0, 0.01920883333, 0.03841766667", \
            "0, 0.04427741667, 0.08855483333", \
            "0, 0.07316954167, 0.1463390833", \
            "0, 0.1020616667, 0.2041233333", \
            "0, 0.1686604167, 0.3373208333", \
            "0, 0.2352591667, 0.4705183333", \
            "0, 0.3120158333, 0.6240316667", \
            "0, 0.3887725, 0.777545", \
            "0, 0.4655291667, 0.9310583333", \
            "0, 0.5422858333, 1.084571667", \
            "0, 0.719214375, 1.43842875", \
            "0, 0.8961429167, 1.792285833", \
            "0, 1.073071458, 2.146142917", \
            "0, 1.25, 2.5");
    }

    cell ("sm_inv_2") {
        area : 3.7536;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.003945045;
            rise_capacitance : 0.00394502;
            fall_capacitance : 0.00394507;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2867014458;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_15_19") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000988205, 0.00147641, 0.0021972025, 0.002917995, 0.0036387875, 0.00435958, 0.006487935, 0.00861629, 0.010744645, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.05656935, 0.0751269, 0.112242, 0.2218365, 0.331431");
                    values("0.0145217, 0.016631, 0.0186854, 0.0216413, 0.0245338, 0.0273779, 0.0301811, 0.0383036, 0.046283, 0.0541809, 0.0620301, 0.0850507, 0.107959, 0.153642, 0.220969, 0.288244, 0.422738, 0.819764, 1.21675", \
                        "0.0205614, 0.0224952, 0.0244224, 0.0272465, 0.0300447, 0.0328218, 0.0355788, 0.0436463, 0.0516497, 0.0595896, 0.0674836, 0.0906258, 0.113625, 0.159427, 0.22685, 0.29418, 0.428735, 0.825826, 1.22284", \
                        "0.0314392, 0.0345737, 0.0373135, 0.0408734, 0.0440334, 0.0467486, 0.0494247, 0.0573301, 0.0652205, 0.0730832, 0.0809288, 0.10402, 0.12707, 0.172978, 0.240523, 0.307939, 0.442598, 0.839814, 1.23687", \
                        "0.0409781, 0.0451478, 0.0487802, 0.0534701, 0.05761, 0.0613503, 0.0647903, 0.0736977, 0.0814931, 0.0892907, 0.0970826, 0.120077, 0.142987, 0.188863, 0.256448, 0.323905, 0.458634, 0.855958, 1.25306", \
                        "0.0490596, 0.0541255, 0.0585299, 0.0642107, 0.0692093, 0.0737116, 0.0778442, 0.0885182, 0.097658, 0.10573, 0.113481, 0.136376, 0.159268, 0.204941, 0.272492, 0.339959, 0.474717, 0.872116, 1.26926", \
                        "0.0648435, 0.0716029, 0.0774914, 0.0850932, 0.0917763, 0.0977973, 0.103302, 0.117457, 0.129493, 0.140135, 0.149775, 0.174355, 0.197132, 0.242714, 0.309921, 0.377252, 0.511993, 0.909441, 1.30665", \
                        "0.0785431, 0.0866318, 0.0937204, 0.102905, 0.111, 0.118288, 0.124961, 0.142111, 0.156653, 0.169479, 0.181065, 0.210441, 0.235242, 0.280703, 0.347856, 0.414972, 0.549421, 0.946859, 1.34408", \
                        "0.0929694, 0.102313, 0.110544, 0.121257, 0.130731, 0.139284, 0.147133, 0.167305, 0.184416, 0.199487, 0.21306, 0.247412, 0.276239, 0.324673, 0.391723, 0.458796, 0.592915, 0.990081, 1.38727", \
                        "0.106518, 0.116905, 0.126091, 0.138102, 0.148775, 0.158441, 0.16731, 0.190161, 0.209579, 0.226676, 0.242096, 0.280974, 0.313513, 0.36775, 0.435688, 0.502684, 0.636744, 1.0334, 1.43059", \
                        "0.119467, 0.130757, 0.140787, 0.153939, 0.16565, 0.176291, 0.186077, 0.211367, 0.232896, 0.251852, 0.268941, 0.31203, 0.348033, 0.407834, 0.479711, 0.546672, 0.680681, 1.07695, 1.474", \
                        "0.131983, 0.144083, 0.154856, 0.169018, 0.181678, 0.193184, 0.203804, 0.231307, 0.254743, 0.275443, 0.294081, 0.341135, 0.380366, 0.445451, 0.523186, 0.590688, 0.724644, 1.12064, 1.51769", \
                        "0.159706, 0.17338, 0.185608, 0.201778, 0.216309, 0.229555, 0.241827, 0.273776, 0.301189, 0.325412, 0.347328, 0.402623, 0.448715, 0.524989, 0.615644, 0.691422, 0.826009, 1.22146, 1.61813", \
                        "0.186315, 0.201338, 0.214792, 0.232634, 0.24871, 0.263453, 0.277112, 0.312848, 0.343663, 0.371002, 0.395765, 0.458412, 0.510711, 0.597195, 0.699559, 0.784963, 0.927664, 1.32279, 1.71894", \
                        "0.212208, 0.228366, 0.242879, 0.262189, 0.279636, 0.295641, 0.310549, 0.349594, 0.38342, 0.413522, 0.440813, 0.510128, 0.568127, 0.663898, 0.777297, 0.871543, 1.02788, 1.42428, 1.81996", \
                        "0.237538, 0.25471, 0.270194, 0.290805, 0.309448, 0.326599, 0.342594, 0.384597, 0.421114, 0.453691, 0.483334, 0.55875, 0.621936, 0.726441, 0.850127, 0.952778, 1.12257, 1.52567, 1.92115");
                }
                cell_fall ("del_1_15_19") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000988205, 0.00147641, 0.0021972025, 0.002917995, 0.0036387875, 0.00435958, 0.006487935, 0.00861629, 0.010744645, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.05656935, 0.0751269, 0.112242, 0.2218365, 0.331431");
                    values("0.00914658, 0.0101249, 0.011068, 0.01241, 0.0137085, 0.0149776, 0.0162246, 0.0198335, 0.023392, 0.026923, 0.0304386, 0.040777, 0.0510857, 0.0716719, 0.102039, 0.132395, 0.193096, 0.372312, 0.55152", \
                        "0.0120989, 0.0136272, 0.0149681, 0.0167111, 0.0182497, 0.0196187, 0.0208756, 0.024526, 0.0281146, 0.0316681, 0.0351973, 0.0455576, 0.05589, 0.0765014, 0.106887, 0.137253, 0.197963, 0.37719, 0.556402", \
                        "0.0151889, 0.0175843, 0.0196904, 0.0224367, 0.0248717, 0.0270761, 0.0290994, 0.0343401, 0.0388216, 0.0428047, 0.0464149, 0.0567967, 0.0671313, 0.0877111, 0.118103, 0.148479, 0.209203, 0.388443, 0.56766", \
                        "0.0165702, 0.0197301, 0.0225064, 0.0261192, 0.0293223, 0.0322216, 0.0348883, 0.0417916, 0.0476949, 0.052929, 0.0576719, 0.0697814, 0.0802421, 0.100826, 0.131154, 0.161475, 0.22219, 0.401431, 0.580647", \
                        "0.0168458, 0.0206533, 0.023994, 0.0283392, 0.0321879, 0.0356707, 0.0388727, 0.0471581, 0.0542481, 0.06052, 0.0662143, 0.0806944, 0.0929449, 0.114009, 0.144326, 0.174614, 0.235218, 0.414432, 0.593646", \
                        "0.0152743, 0.0203294, 0.0247614, 0.0305226, 0.0356168, 0.0402184, 0.0444513, 0.0553885, 0.0647323, 0.0730095, 0.0804959, 0.0995351, 0.115577, 0.142421, 0.174839, 0.205067, 0.265571, 0.444478, 0.623648", \
                        "0.0119777, 0.0180774, 0.0234218, 0.0303665, 0.0365069, 0.0420619, 0.0471558, 0.0603232, 0.0715632, 0.0815101, 0.0905098, 0.11335, 0.132582, 0.164668, 0.203218, 0.235699, 0.296084, 0.474613, 0.65372", \
                        "0.00694496, 0.0140888, 0.0203568, 0.0284895, 0.0356783, 0.042192, 0.0481649, 0.0635901, 0.0767356, 0.0883677, 0.0988996, 0.125601, 0.14803, 0.185428, 0.230263, 0.267918, 0.331385, 0.509776, 0.688456", \
                        "0.00104946, 0.00912761, 0.0162013, 0.0253979, 0.0335308, 0.0408839, 0.0476428, 0.0650861, 0.0799618, 0.0931112, 0.105016, 0.135166, 0.16047, 0.202663, 0.253104, 0.295413, 0.366065, 0.544972, 0.723405", \
                        "-0.00543198, 0.00347557, 0.0112876, 0.0214508, 0.03044, 0.0385607, 0.0460302, 0.0653179, 0.0817792, 0.0963249, 0.109488, 0.142796, 0.170786, 0.217331, 0.272947, 0.319551, 0.397246, 0.58022, 0.758633", \
                        "-0.012362, -0.00268651, 0.00580483, 0.0168424, 0.0266139, 0.0354689, 0.0435904, 0.0646046, 0.0825066, 0.0983613, 0.112675, 0.148951, 0.179409, 0.230044, 0.290492, 0.341046, 0.425295, 0.615585, 0.793858", \
                        "-0.029526, -0.0183022, -0.00842595, 0.00442684, 0.0158247, 0.0261651, 0.0356407, 0.0602084, 0.0811758, 0.0997073, 0.11646, 0.158953, 0.194569, 0.253751, 0.324317, 0.383233, 0.481241, 0.696816, 0.875182", \
                        "-0.0478352, -0.0352789, -0.0242065, -0.00974941, 0.00306678, 0.0146918, 0.0253779, 0.053065, 0.0767392, 0.0977053, 0.116647, 0.164662, 0.204896, 0.27177, 0.351418, 0.417899, 0.528199, 0.770361, 0.956729", \
                        "-0.0669377, -0.0531991, -0.0410693, -0.0252075, -0.0110932, 0.00168625, 0.0134635, 0.0440006, 0.0701292, 0.0932822, 0.114197, 0.1673, 0.211795, 0.285688, 0.373683, 0.447076, 0.568728, 0.835355, 1.03791", \
                        "-0.0866114, -0.0718156, -0.0587222, -0.0415819, -0.0263261, -0.0124608, 0.00033138, 0.0334682, 0.0618414, 0.0869908, 0.109756, 0.16752, 0.215994, 0.296497, 0.392214, 0.472063, 0.604329, 0.893583, 1.11303");
                }
                rise_transition ("del_1_15_19") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000988205, 0.00147641, 0.0021972025, 0.002917995, 0.0036387875, 0.00435958, 0.006487935, 0.00861629, 0.010744645, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.05656935, 0.0751269, 0.112242, 0.2218365, 0.331431");
                    values("0.00823692, 0.0107596, 0.0132763, 0.0169976, 0.020709, 0.0244205, 0.0281299, 0.0390906, 0.0500485, 0.0610048, 0.0719602, 0.10431, 0.136658, 0.201354, 0.29687, 0.392387, 0.583418, 1.1475, 1.71158", \
                        "0.00913792, 0.0111901, 0.0133954, 0.0169964, 0.0207105, 0.0244363, 0.0281456, 0.0391116, 0.0500663, 0.0610232, 0.0719713, 0.104321, 0.136665, 0.20136, 0.296875, 0.392389, 0.58342, 1.1475, 1.71158", \
                        "0.0151349, 0.0173932, 0.0189626, 0.0213566, 0.0240712, 0.0269942, 0.0300908, 0.0398413, 0.0501971, 0.0610351, 0.0720205, 0.104379, 0.136707, 0.201387, 0.296893, 0.392396, 0.58343, 1.14751, 1.71159", \
                        "0.0202878, 0.0230264, 0.0254277, 0.028636, 0.0315226, 0.0337972, 0.0362486, 0.044381, 0.053437, 0.0630706, 0.0731312, 0.104414, 0.136776, 0.201434, 0.296938, 0.392419, 0.583437, 1.14752, 1.71159", \
                        "0.0249656, 0.0281899, 0.0309897, 0.0346727, 0.0379451, 0.0409815, 0.0438143, 0.0510241, 0.0589395, 0.0675908, 0.0767724, 0.105899, 0.136941, 0.201518, 0.297, 0.392493, 0.583475, 1.14753, 1.7116", \
                        "0.0342244, 0.03854, 0.0422607, 0.0469894, 0.0511616, 0.0549817, 0.058466, 0.0676112, 0.0757081, 0.0828204, 0.0903098, 0.11529, 0.142842, 0.202852, 0.297103, 0.392654, 0.583531, 1.14759, 1.71165", \
                        "0.0420326, 0.047333, 0.0518902, 0.0576915, 0.0627389, 0.0672662, 0.0714034, 0.0821319, 0.0914117, 0.099794, 0.107566, 0.12928, 0.154082, 0.209234, 0.298418, 0.392676, 0.58374, 1.14764, 1.71171", \
                        "0.0499224, 0.0562156, 0.0616378, 0.068547, 0.0745647, 0.0799207, 0.0848094, 0.0972949, 0.107929, 0.117432, 0.126151, 0.148891, 0.170794, 0.221062, 0.304777, 0.394603, 0.583993, 1.14774, 1.71178", \
                        "0.0571091, 0.0642104, 0.0703837, 0.0782945, 0.085193, 0.0913455, 0.0969303, 0.111137, 0.123137, 0.133729, 0.143364, 0.168408, 0.190129, 0.236189, 0.314636, 0.400454, 0.583994, 1.14799, 1.71181", \
                        "0.0637796, 0.0715811, 0.0784357, 0.0872436, 0.0949399, 0.101833, 0.108079, 0.123943, 0.137255, 0.148944, 0.159522, 0.186676, 0.210213, 0.253608, 0.327363, 0.409314, 0.587085, 1.14824, 1.712", \
                        "0.0701136, 0.0785333, 0.0859676, 0.0955865, 0.104049, 0.111572, 0.118477, 0.13589, 0.150502, 0.163248, 0.174774, 0.20402, 0.229106, 0.272907, 0.342183, 0.420581, 0.592613, 1.14817, 1.71215", \
                        "0.083904, 0.093421, 0.10194, 0.113127, 0.123101, 0.132021, 0.140207, 0.161002, 0.178378, 0.193537, 0.207074, 0.241118, 0.269834, 0.318668, 0.38265, 0.453227, 0.612908, 1.14866, 1.71269", \
                        "0.0969126, 0.107339, 0.11674, 0.129161, 0.140329, 0.150482, 0.159726, 0.183522, 0.203488, 0.22081, 0.23636, 0.274986, 0.307273, 0.361382, 0.428369, 0.492956, 0.641222, 1.15381, 1.71308", \
                        "0.109458, 0.120576, 0.130702, 0.144184, 0.156424, 0.167506, 0.177772, 0.204186, 0.226475, 0.245895, 0.263283, 0.306392, 0.342052, 0.401267, 0.473815, 0.537184, 0.675346, 1.16667, 1.71328", \
                        "0.121685, 0.133389, 0.144138, 0.158548, 0.171609, 0.183568, 0.194702, 0.223486, 0.247868, 0.269279, 0.288347, 0.335708, 0.374771, 0.439211, 0.516813, 0.583848, 0.714277, 1.18446, 1.71759");
                }
                fall_transition ("del_1_15_19") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000988205, 0.00147641, 0.0021972025, 0.002917995, 0.0036387875, 0.00435958, 0.006487935, 0.00861629, 0.010744645, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.05656935, 0.0751269, 0.112242, 0.2218365, 0.331431");
                    values("0.00352351, 0.0044256, 0.005423, 0.00695847, 0.00849593, 0.0100306, 0.0115694, 0.0160993, 0.020634, 0.0251618, 0.0296909, 0.0430716, 0.0564526, 0.0832141, 0.122725, 0.162238, 0.241263, 0.474611, 0.707959", \
                        "0.00582605, 0.00682815, 0.00772245, 0.00877808, 0.00990981, 0.0111261, 0.0124057, 0.0164368, 0.0207241, 0.0251802, 0.0297176, 0.0430985, 0.0564752, 0.0832302, 0.122737, 0.162245, 0.241269, 0.474614, 0.707962", \
                        "0.00995009, 0.0114519, 0.0127609, 0.0144844, 0.0160286, 0.0174391, 0.0187421, 0.0222097, 0.0253322, 0.0287942, 0.032485, 0.0442329, 0.0567921, 0.0833093, 0.122785, 0.162297, 0.241302, 0.474625, 0.707973", \
                        "0.0139707, 0.0159432, 0.0176566, 0.0198661, 0.0218306, 0.0236063, 0.0252581, 0.0295995, 0.033394, 0.0368168, 0.0399075, 0.0496683, 0.0606338, 0.0846268, 0.122874, 0.162391, 0.241368, 0.474665, 0.707989", \
                        "0.017542, 0.019923, 0.0219747, 0.024613, 0.0269464, 0.0290612, 0.0309926, 0.0360706, 0.0404808, 0.0444401, 0.0480898, 0.0575104, 0.0671085, 0.0888458, 0.12452, 0.162586, 0.241417, 0.474713, 0.708036", \
                        "0.0248247, 0.0279985, 0.030719, 0.0342117, 0.0372595, 0.0400077, 0.0425302, 0.0490563, 0.054676, 0.0596977, 0.0642756, 0.0761429, 0.0863689, 0.104631, 0.135072, 0.169033, 0.242615, 0.474875, 0.708128", \
                        "0.0313667, 0.0351922, 0.0384705, 0.0426684, 0.0463285, 0.0496391, 0.0526523, 0.0604269, 0.0670702, 0.0729925, 0.0783758, 0.0922445, 0.104136, 0.124481, 0.151336, 0.181727, 0.249543, 0.475172, 0.708314", \
                        "0.0383556, 0.0428228, 0.0466708, 0.0515814, 0.0558659, 0.0596991, 0.0632184, 0.0722625, 0.0799905, 0.0868209, 0.0930349, 0.108967, 0.122564, 0.145722, 0.174255, 0.201041, 0.262888, 0.476552, 0.708625", \
                        "0.0449357, 0.0499862, 0.0543075, 0.0598703, 0.0647132, 0.0690557, 0.0730193, 0.0832145, 0.0918942, 0.0995656, 0.106505, 0.124322, 0.139443, 0.165105, 0.196604, 0.223665, 0.28007, 0.482437, 0.708825", \
                        "0.051262, 0.0567892, 0.061582, 0.0676981, 0.07304, 0.0778613, 0.0822461, 0.093498, 0.103053, 0.111503, 0.119144, 0.138659, 0.155204, 0.183195, 0.217494, 0.24691, 0.300383, 0.491952, 0.710774", \
                        "0.0573538, 0.0633588, 0.0685471, 0.0752047, 0.0810174, 0.0862473, 0.0910197, 0.103236, 0.113639, 0.122791, 0.131085, 0.152223, 0.170106, 0.20028, 0.237112, 0.26856, 0.322559, 0.504436, 0.716135", \
                        "0.0707596, 0.0776826, 0.083734, 0.0914713, 0.0982751, 0.104383, 0.109975, 0.124257, 0.136378, 0.147062, 0.156739, 0.18124, 0.201955, 0.236696, 0.278912, 0.314895, 0.376098, 0.541557, 0.738262", \
                        "0.083566, 0.0912945, 0.0980399, 0.106771, 0.114435, 0.121318, 0.127628, 0.143788, 0.157486, 0.169528, 0.180402, 0.20798, 0.231257, 0.270184, 0.317255, 0.35721, 0.424929, 0.586944, 0.769867", \
                        "0.0959519, 0.10438, 0.111751, 0.121342, 0.12978, 0.137398, 0.144345, 0.162189, 0.177319, 0.190643, 0.202706, 0.233128, 0.258695, 0.301396, 0.352948, 0.396582, 0.470409, 0.638516, 0.808808", \
                        "0.108057, 0.117071, 0.125019, 0.13532, 0.144509, 0.152774, 0.160296, 0.17974, 0.196242, 0.210749, 0.223854, 0.25693, 0.284695, 0.330983, 0.386707, 0.433747, 0.51322, 0.693504, 0.853318");
                }
            }
        }
    }

    cell ("sm_nand2_1") {
        area : 3.7536;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002237575;
            rise_capacitance : 0.00223766;
            fall_capacitance : 0.00223749;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002175;
            rise_capacitance : 0.00219384;
            fall_capacitance : 0.00215616;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            max_capacitance : 0.1238740303;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_14_18") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.0007041375, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
                    values("0.0218238, 0.0238677, 0.0258771, 0.0297952, 0.0347924, 0.0396513, 0.0444093, 0.0490937, 0.0611938, 0.0730927, 0.0965981, 0.127279, 0.15783, 0.218767, 0.378881, 0.538858, 0.959951, 1.38099", \
                        "0.027045, 0.02894, 0.0308259, 0.034563, 0.0394181, 0.0442139, 0.0489626, 0.0536741, 0.0658923, 0.0779275, 0.101671, 0.13257, 0.163267, 0.224384, 0.384712, 0.544781, 0.965971, 1.38705", \
                        "0.0401698, 0.0423571, 0.0443874, 0.0478936, 0.0525113, 0.05712, 0.0617289, 0.0663221, 0.0783655, 0.0903238, 0.11411, 0.145168, 0.176023, 0.237387, 0.39807, 0.558307, 0.979691, 1.40085", \
                        "0.0520196, 0.0548661, 0.0575124, 0.0623383, 0.0679884, 0.073069, 0.0775839, 0.0820816, 0.0939388, 0.105776, 0.129374, 0.160315, 0.191185, 0.252634, 0.413548, 0.573929, 0.995495, 1.41673", \
                        "0.0620708, 0.0654999, 0.0686809, 0.0744622, 0.0812146, 0.0872594, 0.0927859, 0.0979036, 0.109958, 0.121681, 0.145154, 0.175976, 0.206682, 0.268126, 0.42914, 0.589611, 1.01132, 1.43262", \
                        "0.0815231, 0.0860812, 0.0903081, 0.0979929, 0.106927, 0.11491, 0.122166, 0.128871, 0.144587, 0.158315, 0.182263, 0.212858, 0.243467, 0.304555, 0.465407, 0.62596, 1.04787, 1.4693", \
                        "0.0981025, 0.103583, 0.108671, 0.117937, 0.128723, 0.138355, 0.147115, 0.15519, 0.174069, 0.190501, 0.218696, 0.250241, 0.280715, 0.341691, 0.502013, 0.662557, 1.08454, 1.50605", \
                        "0.11526, 0.121618, 0.127544, 0.138341, 0.150964, 0.162257, 0.172532, 0.181999, 0.204114, 0.223328, 0.256217, 0.292484, 0.323953, 0.384755, 0.544851, 0.704945, 1.12693, 1.54846", \
                        "0.131128, 0.138229, 0.144842, 0.156968, 0.171183, 0.18392, 0.195534, 0.206253, 0.231305, 0.253042, 0.290186, 0.331029, 0.366218, 0.427979, 0.587891, 0.747633, 1.16943, 1.59098", \
                        "0.160526, 0.168818, 0.176584, 0.190895, 0.207763, 0.222975, 0.236867, 0.249736, 0.279885, 0.30612, 0.35087, 0.399971, 0.442106, 0.513592, 0.674414, 0.834065, 1.25474, 1.67619", \
                        "0.192041, 0.201436, 0.21027, 0.226578, 0.245934, 0.263443, 0.279542, 0.294477, 0.329623, 0.360278, 0.412745, 0.470254, 0.519523, 0.602826, 0.774438, 0.933813, 1.35363, 1.77464", \
                        "0.221988, 0.232311, 0.242034, 0.260023, 0.281441, 0.3009, 0.318842, 0.335535, 0.374961, 0.409496, 0.468746, 0.533851, 0.589555, 0.683661, 0.874111, 1.03382, 1.45361, 1.87355", \
                        "0.250868, 0.261995, 0.272494, 0.291948, 0.315166, 0.336304, 0.355851, 0.374085, 0.41726, 0.455224, 0.520593, 0.592567, 0.654211, 0.758258, 0.968221, 1.13403, 1.5536, 1.97304", \
                        "0.278956, 0.290822, 0.302002, 0.322751, 0.34757, 0.370233, 0.391169, 0.410787, 0.457311, 0.498362, 0.569295, 0.647588, 0.714746, 0.828126, 1.05629, 1.23408, 1.65362, 2.07294");
                }
                cell_fall ("del_1_14_18") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.0007041375, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
                    values("0.0130864, 0.0140132, 0.0149175, 0.0166807, 0.0189335, 0.0211448, 0.0233302, 0.0254965, 0.0311529, 0.0367714, 0.0479579, 0.0626432, 0.0773098, 0.106619, 0.18375, 0.260864, 0.463894, 0.666918", \
                        "0.0170106, 0.0181061, 0.0191277, 0.0209046, 0.0231873, 0.025428, 0.0276405, 0.02983, 0.0355285, 0.0411701, 0.052402, 0.0671219, 0.0818077, 0.111141, 0.188296, 0.265419, 0.468459, 0.671486", \
                        "0.021996, 0.0236819, 0.0252575, 0.0281332, 0.0315113, 0.0345449, 0.0373298, 0.039914, 0.0459919, 0.0516549, 0.062909, 0.0776303, 0.0923113, 0.121668, 0.198859, 0.275996, 0.479051, 0.682084", \
                        "0.0249312, 0.0271317, 0.0291857, 0.0329348, 0.0373417, 0.041298, 0.0449168, 0.0482759, 0.056187, 0.0631457, 0.0752281, 0.0899484, 0.104631, 0.133928, 0.211087, 0.288225, 0.491286, 0.694321", \
                        "0.0264524, 0.0290818, 0.0315354, 0.0360143, 0.0412755, 0.0459988, 0.0503266, 0.0543307, 0.0637565, 0.0720267, 0.08634, 0.102378, 0.117041, 0.146322, 0.223359, 0.300482, 0.503536, 0.706569", \
                        "0.0271475, 0.0305963, 0.0338113, 0.0396903, 0.0465848, 0.0527741, 0.0584395, 0.0636741, 0.0760058, 0.0867849, 0.10539, 0.126078, 0.144045, 0.175091, 0.251991, 0.328857, 0.53184, 0.734849", \
                        "0.0256594, 0.0297869, 0.033632, 0.0406666, 0.0489179, 0.0563343, 0.0631023, 0.0693806, 0.0841181, 0.097006, 0.119198, 0.143812, 0.165132, 0.201695, 0.280795, 0.357632, 0.560227, 0.763174", \
                        "0.0223706, 0.027176, 0.0316609, 0.0398428, 0.0494517, 0.0580813, 0.0659736, 0.0732867, 0.0904503, 0.105459, 0.131271, 0.159855, 0.184582, 0.226816, 0.314158, 0.39085, 0.593068, 0.795895", \
                        "0.0179986, 0.0233947, 0.028437, 0.0376407, 0.0484526, 0.0581655, 0.0670517, 0.0752803, 0.0946119, 0.111515, 0.140566, 0.172709, 0.200481, 0.247849, 0.3453, 0.424219, 0.626279, 0.8287", \
                        "0.00711931, 0.0135573, 0.0195706, 0.030544, 0.0434494, 0.0550584, 0.0656634, 0.0755027, 0.0986268, 0.118873, 0.153617, 0.192061, 0.225199, 0.281645, 0.3972, 0.488673, 0.692848, 0.894948", \
                        "-0.0076546, -0.000212577, 0.00674681, 0.01947, 0.0344468, 0.0479137, 0.0602292, 0.0716561, 0.0985567, 0.122097, 0.162569, 0.207326, 0.245896, 0.311513, 0.445375, 0.550901, 0.769807, 0.971596", \
                        "-0.0239942, -0.0156648, -0.00788554, 0.00637537, 0.0231403, 0.0382662, 0.0520798, 0.0649249, 0.0951449, 0.121602, 0.167165, 0.217543, 0.26099, 0.334802, 0.485187, 0.603315, 0.845749, 1.04856", \
                        "-0.0413995, -0.032293, -0.0237746, -0.00814547, 0.0102626, 0.0268269, 0.0420347, 0.0561186, 0.0893594, 0.118456, 0.168616, 0.224125, 0.272019, 0.353314, 0.518801, 0.648573, 0.913893, 1.1257", \
                        "-0.0596141, -0.0497892, -0.0405908, -0.0237344, -0.00386267, 0.0140893, 0.0305181, 0.0457737, 0.0817746, 0.113299, 0.167696, 0.227933, 0.279878, 0.368228, 0.547747, 0.688246, 0.975094, 1.20199");
                }
                rise_transition ("del_1_14_18") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.0007041375, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
                    values("0.0156834, 0.0180551, 0.0204267, 0.0251724, 0.0314152, 0.0376613, 0.043908, 0.0501517, 0.0665937, 0.0830336, 0.115914, 0.1592, 0.202486, 0.289058, 0.517007, 0.744956, 1.34517, 1.94538", \
                        "0.0156845, 0.0180605, 0.020427, 0.0251739, 0.0314409, 0.0376788, 0.0439227, 0.050174, 0.0666113, 0.0830469, 0.115923, 0.159207, 0.20249, 0.289061, 0.517009, 0.744957, 1.34517, 1.94538", \
                        "0.0201878, 0.021837, 0.0235934, 0.027359, 0.0326892, 0.0383065, 0.0441541, 0.0502005, 0.0666285, 0.0830979, 0.115961, 0.159243, 0.202511, 0.289071, 0.517019, 0.744966, 1.34517, 1.94538", \
                        "0.0272978, 0.029294, 0.0311631, 0.0340718, 0.0383464, 0.0430555, 0.0480864, 0.0533269, 0.0680032, 0.0834874, 0.116022, 0.15932, 0.202576, 0.289126, 0.517035, 0.744982, 1.34518, 1.94538", \
                        "0.0329828, 0.0352734, 0.0374061, 0.0413808, 0.0459899, 0.04993, 0.0542628, 0.058881, 0.0720531, 0.0863201, 0.116773, 0.15929, 0.202601, 0.289172, 0.517062, 0.745008, 1.34519, 1.94539", \
                        "0.0445122, 0.0474782, 0.0502131, 0.0551956, 0.0610447, 0.0662991, 0.0712324, 0.0758154, 0.0867033, 0.0985217, 0.124971, 0.163261, 0.203876, 0.289295, 0.517223, 0.745085, 1.34524, 1.94542", \
                        "0.054329, 0.0579401, 0.0612418, 0.0672074, 0.074164, 0.0803883, 0.086053, 0.0913186, 0.10399, 0.115074, 0.138248, 0.172832, 0.210451, 0.290997, 0.517369, 0.745247, 1.34529, 1.94545", \
                        "0.064198, 0.0684707, 0.0723986, 0.0794667, 0.0876348, 0.0948926, 0.101461, 0.107565, 0.121913, 0.134654, 0.157136, 0.187989, 0.222495, 0.297845, 0.517527, 0.74545, 1.34535, 1.94556", \
                        "0.0729764, 0.0778477, 0.0823196, 0.0904006, 0.0997569, 0.108005, 0.115462, 0.122338, 0.138392, 0.152435, 0.177191, 0.20624, 0.237896, 0.308631, 0.519269, 0.745639, 1.34545, 1.94566", \
                        "0.0885716, 0.0943869, 0.0997906, 0.109677, 0.121083, 0.13121, 0.14029, 0.148699, 0.168029, 0.184792, 0.213611, 0.246131, 0.275206, 0.337731, 0.531737, 0.747525, 1.34599, 1.94594", \
                        "0.104544, 0.111221, 0.117491, 0.128983, 0.142444, 0.154404, 0.165255, 0.17519, 0.198104, 0.217854, 0.251357, 0.28844, 0.320897, 0.379442, 0.556943, 0.759933, 1.34617, 1.94638", \
                        "0.119317, 0.12665, 0.133609, 0.146414, 0.161551, 0.175137, 0.187461, 0.198807, 0.225107, 0.247605, 0.285685, 0.327235, 0.363279, 0.425868, 0.589925, 0.781374, 1.34701, 1.94697", \
                        "0.133292, 0.14115, 0.148693, 0.162619, 0.179196, 0.194088, 0.207797, 0.220368, 0.249657, 0.274824, 0.317164, 0.363122, 0.402648, 0.47051, 0.628438, 0.809198, 1.35508, 1.94678", \
                        "0.146673, 0.155121, 0.1631, 0.177897, 0.1957, 0.211851, 0.226662, 0.240392, 0.272417, 0.299992, 0.346508, 0.396811, 0.439648, 0.512702, 0.670727, 0.84193, 1.36865, 1.94768");
                }
                fall_transition ("del_1_14_18") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.0007041375, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
                    values("0.00792825, 0.0090011, 0.0100734, 0.012217, 0.015033, 0.0178457, 0.0206623, 0.0234682, 0.0308641, 0.0382521, 0.0530333, 0.0724876, 0.0919399, 0.130843, 0.233276, 0.335707, 0.605418, 0.875127", \
                        "0.00953997, 0.0103469, 0.0111922, 0.0129787, 0.0154647, 0.0180587, 0.020733, 0.0234721, 0.0308911, 0.038289, 0.0530516, 0.0725016, 0.0919539, 0.130855, 0.233283, 0.335712, 0.60542, 0.875129", \
                        "0.0143113, 0.0154904, 0.0166295, 0.0187425, 0.0213229, 0.0235411, 0.0255344, 0.027649, 0.0336321, 0.0400381, 0.0536478, 0.072562, 0.0920414, 0.130895, 0.233303, 0.335731, 0.605434, 0.875139", \
                        "0.0191211, 0.0205501, 0.0218951, 0.0243699, 0.0273484, 0.0300868, 0.0326718, 0.0351408, 0.0409984, 0.0463357, 0.0580998, 0.075052, 0.0931172, 0.131014, 0.233391, 0.335783, 0.605463, 0.875149", \
                        "0.0235381, 0.025192, 0.0267509, 0.0295882, 0.0329673, 0.0360427, 0.0389459, 0.0416649, 0.0482401, 0.0543195, 0.0650748, 0.0803521, 0.0969453, 0.13257, 0.233481, 0.335853, 0.605483, 0.875173", \
                        "0.0324907, 0.0346449, 0.0366413, 0.0402933, 0.0445309, 0.0483703, 0.0519139, 0.0551942, 0.0631249, 0.0702146, 0.0829973, 0.0979269, 0.111919, 0.142834, 0.235536, 0.336034, 0.60566, 0.875283", \
                        "0.0404068, 0.0429857, 0.0453588, 0.0496918, 0.0547496, 0.0592685, 0.0633964, 0.0672643, 0.076384, 0.0845059, 0.0988927, 0.115561, 0.13072, 0.15878, 0.243714, 0.338641, 0.605849, 0.875366", \
                        "0.0487377, 0.0517379, 0.0545124, 0.0595545, 0.0654081, 0.0706467, 0.0754085, 0.0798323, 0.0902635, 0.0994892, 0.115667, 0.134176, 0.150794, 0.180576, 0.258173, 0.347106, 0.606207, 0.875632", \
                        "0.0565156, 0.0598904, 0.0630006, 0.0686827, 0.0752638, 0.081135, 0.0864776, 0.0914312, 0.103083, 0.113296, 0.131151, 0.151384, 0.169421, 0.201512, 0.276508, 0.359977, 0.608709, 0.875704", \
                        "0.0709496, 0.0749765, 0.0786813, 0.085455, 0.0933083, 0.100293, 0.106704, 0.11259, 0.126417, 0.138502, 0.15941, 0.182917, 0.203552, 0.239916, 0.319563, 0.394135, 0.623981, 0.878631", \
                        "0.0863647, 0.0910243, 0.0953444, 0.10317, 0.112273, 0.120419, 0.127842, 0.134698, 0.150733, 0.16474, 0.188832, 0.215722, 0.239202, 0.28002, 0.368183, 0.443006, 0.653784, 0.893889", \
                        "0.100873, 0.106077, 0.110903, 0.119711, 0.129985, 0.139098, 0.14747, 0.155156, 0.17315, 0.18889, 0.215912, 0.245872, 0.27195, 0.317027, 0.413158, 0.493615, 0.692481, 0.919328", \
                        "0.114762, 0.120441, 0.125776, 0.135464, 0.146684, 0.156783, 0.165937, 0.174433, 0.194195, 0.211529, 0.241209, 0.274097, 0.302645, 0.351735, 0.455249, 0.54106, 0.73741, 0.952103", \
                        "0.128156, 0.134301, 0.140068, 0.150517, 0.162747, 0.173612, 0.183589, 0.192781, 0.214257, 0.233016, 0.265169, 0.300769, 0.331575, 0.384468, 0.495275, 0.586142, 0.787314, 0.990882");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_14_16") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values("0.0345758, 0.0382207, 0.0418013, 0.0464431, 0.0510294, 0.0555736, 0.0600904, 0.0718898, 0.0836061, 0.106909, 0.13746, 0.167941, 0.228808, 0.388865, 0.548827, 1.39095", \
                        "0.0396226, 0.0432722, 0.0468645, 0.0515302, 0.0561586, 0.0607469, 0.0653006, 0.0771938, 0.0889861, 0.112401, 0.143048, 0.173593, 0.234539, 0.394688, 0.55469, 1.39687", \
                        "0.0530209, 0.0566029, 0.0601496, 0.0647752, 0.0693675, 0.073917, 0.0784528, 0.0903069, 0.102092, 0.125584, 0.156327, 0.186951, 0.248013, 0.40832, 0.568396, 1.41069", \
                        "0.0687773, 0.072676, 0.0762096, 0.0807661, 0.0853045, 0.0898256, 0.0943336, 0.106151, 0.117902, 0.141275, 0.171957, 0.202602, 0.263716, 0.424127, 0.584264, 1.42667", \
                        "0.0824753, 0.0870669, 0.0913587, 0.0965936, 0.101479, 0.106014, 0.110497, 0.122239, 0.133956, 0.157299, 0.187908, 0.218425, 0.279536, 0.439997, 0.600172, 1.44267", \
                        "0.1091, 0.115117, 0.120739, 0.127565, 0.133938, 0.13989, 0.145524, 0.159135, 0.171397, 0.194622, 0.225144, 0.255633, 0.316459, 0.476751, 0.63697, 1.47958", \
                        "0.131652, 0.138923, 0.145651, 0.153876, 0.161552, 0.16868, 0.175425, 0.191701, 0.206307, 0.232089, 0.262665, 0.293082, 0.353877, 0.51374, 0.673888, 1.51653", \
                        "0.154708, 0.163169, 0.171049, 0.180699, 0.18966, 0.198005, 0.205939, 0.224933, 0.241965, 0.271967, 0.305873, 0.336436, 0.397107, 0.55681, 0.716631, 1.55919", \
                        "0.175577, 0.185164, 0.194067, 0.20498, 0.215062, 0.224562, 0.233485, 0.255019, 0.274271, 0.308072, 0.346187, 0.379605, 0.440494, 0.600115, 0.759513, 1.60188", \
                        "0.213376, 0.224823, 0.235418, 0.248465, 0.260646, 0.272045, 0.282783, 0.308703, 0.331915, 0.372567, 0.41832, 0.458237, 0.526964, 0.686809, 0.846254, 1.68743", \
                        "0.252715, 0.265852, 0.278171, 0.293285, 0.307404, 0.320695, 0.333247, 0.363541, 0.390728, 0.438351, 0.491894, 0.538528, 0.618536, 0.786972, 0.946275, 1.78624", \
                        "0.289345, 0.303941, 0.31755, 0.334444, 0.350281, 0.365176, 0.379347, 0.413409, 0.444031, 0.497936, 0.558518, 0.611181, 0.701448, 0.887118, 1.04643, 1.88534", \
                        "0.323908, 0.339742, 0.354678, 0.373131, 0.39047, 0.406709, 0.42218, 0.459695, 0.493465, 0.552983, 0.61993, 0.678256, 0.778124, 0.98257, 1.14674, 1.98495", \
                        "0.357221, 0.374112, 0.390182, 0.409937, 0.42858, 0.44612, 0.462892, 0.503373, 0.540019, 0.604562, 0.677482, 0.74102, 0.849691, 1.07197, 1.247, 2.0852");
                }
                cell_fall ("del_1_14_16") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values("0.0165138, 0.0182802, 0.019992, 0.022196, 0.0243718, 0.0265305, 0.028677, 0.0342996, 0.039898, 0.051062, 0.0657325, 0.0803902, 0.109691, 0.186812, 0.263922, 0.669971", \
                        "0.0204922, 0.0223405, 0.024097, 0.0263481, 0.0285581, 0.0307446, 0.0329138, 0.0385804, 0.0442056, 0.0554015, 0.0700945, 0.0847675, 0.114084, 0.191222, 0.268339, 0.674397", \
                        "0.0265316, 0.0290488, 0.0313478, 0.0341494, 0.0367713, 0.0392671, 0.0416689, 0.0476324, 0.0533178, 0.0645894, 0.0793374, 0.0940384, 0.123393, 0.200572, 0.277706, 0.683788", \
                        "0.0308944, 0.034137, 0.0370621, 0.0405665, 0.0437801, 0.0467827, 0.0496245, 0.0565619, 0.0629868, 0.074945, 0.0897991, 0.10456, 0.13397, 0.211205, 0.288363, 0.694485", \
                        "0.0336908, 0.0375968, 0.0411073, 0.0452919, 0.0491038, 0.0526368, 0.0559494, 0.0639098, 0.0711172, 0.0842362, 0.100063, 0.11498, 0.144482, 0.221784, 0.298977, 0.705149", \
                        "0.0368444, 0.0420963, 0.0467967, 0.0523696, 0.0574237, 0.0620815, 0.0664194, 0.0767126, 0.0858339, 0.10187, 0.120367, 0.137241, 0.168431, 0.246091, 0.323353, 0.729691", \
                        "0.0373122, 0.0437453, 0.0494907, 0.0562839, 0.0624284, 0.0680761, 0.0733234, 0.0857297, 0.0966439, 0.115616, 0.137008, 0.156007, 0.190203, 0.27021, 0.347672, 0.754166", \
                        "0.035834, 0.0435004, 0.0503404, 0.0584064, 0.0656832, 0.0723592, 0.0785563, 0.0931661, 0.105965, 0.12809, 0.152769, 0.174354, 0.212248, 0.297523, 0.375512, 0.782342", \
                        "0.0329032, 0.0417208, 0.049549, 0.0587892, 0.0671057, 0.0747295, 0.0817963, 0.0984187, 0.112949, 0.137987, 0.165774, 0.189914, 0.23165, 0.3228, 0.403167, 0.810409", \
                        "0.0241947, 0.0350566, 0.0447072, 0.0560577, 0.0662681, 0.0755913, 0.0842279, 0.104492, 0.122173, 0.152507, 0.185976, 0.21482, 0.264147, 0.367691, 0.455284, 0.866601", \
                        "0.0111571, 0.0240993, 0.0356387, 0.0491281, 0.0612647, 0.0723403, 0.0825826, 0.106584, 0.127478, 0.163246, 0.20259, 0.23641, 0.293824, 0.411941, 0.508344, 0.93101", \
                        "-0.0038679, 0.0109648, 0.0241463, 0.03958, 0.0534161, 0.0660719, 0.0777627, 0.105139, 0.12896, 0.16967, 0.214372, 0.252682, 0.317574, 0.449817, 0.555403, 0.995036", \
                        "-0.0201522, -0.00362794, 0.0110041, 0.0281791, 0.0435883, 0.0576828, 0.0706949, 0.101167, 0.127665, 0.172952, 0.222575, 0.265086, 0.336976, 0.482522, 0.597481, 1.05854", \
                        "-0.0373347, -0.019328, -0.00328623, 0.0154536, 0.0323322, 0.0477158, 0.0619591, 0.0952936, 0.124275, 0.173783, 0.228048, 0.274524, 0.352895, 0.511152, 0.635251, 1.11946");
                }
                rise_transition ("del_1_14_16") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values("0.0250523, 0.0298793, 0.0346767, 0.0409847, 0.0472805, 0.0535678, 0.0598468, 0.0763684, 0.092872, 0.12585, 0.169233, 0.212593, 0.299276, 0.527407, 0.755468, 1.95617", \
                        "0.025085, 0.0299078, 0.0347176, 0.0410097, 0.0473115, 0.0535974, 0.0598731, 0.076387, 0.0928867, 0.125861, 0.169239, 0.212599, 0.299279, 0.527408, 0.755469, 1.95617", \
                        "0.0260347, 0.0304774, 0.0349865, 0.0410343, 0.0473213, 0.0536355, 0.0598959, 0.0764419, 0.0929572, 0.125911, 0.169277, 0.212622, 0.299292, 0.527419, 0.755477, 1.95618", \
                        "0.0310625, 0.0348741, 0.0388301, 0.0441823, 0.0497006, 0.0553387, 0.0611428, 0.0768176, 0.0929885, 0.125946, 0.169361, 0.212681, 0.299336, 0.527444, 0.755489, 1.95618", \
                        "0.0374284, 0.0413735, 0.0448513, 0.0496215, 0.0545739, 0.0597176, 0.065019, 0.0795164, 0.0946153, 0.126184, 0.169416, 0.212791, 0.299386, 0.527485, 0.755516, 1.95619", \
                        "0.0498702, 0.0548447, 0.0594339, 0.0648721, 0.069976, 0.0746123, 0.0789985, 0.0912743, 0.104362, 0.132463, 0.17199, 0.213481, 0.299565, 0.527625, 0.755616, 1.95623", \
                        "0.060804, 0.0667259, 0.0720487, 0.0784893, 0.0843761, 0.0898237, 0.0949564, 0.107262, 0.118852, 0.143985, 0.18016, 0.218778, 0.300645, 0.527723, 0.755699, 1.95627", \
                        "0.0720859, 0.0790311, 0.0852634, 0.0926665, 0.0994356, 0.105655, 0.111452, 0.125461, 0.138005, 0.161053, 0.193917, 0.229677, 0.306672, 0.527854, 0.755771, 1.95636", \
                        "0.0821683, 0.0901182, 0.0971718, 0.105572, 0.11315, 0.120188, 0.1267, 0.142217, 0.156019, 0.180441, 0.210821, 0.243892, 0.316217, 0.529156, 0.756223, 1.95634", \
                        "0.0999748, 0.109648, 0.118293, 0.128496, 0.137738, 0.146204, 0.15407, 0.172549, 0.188854, 0.217132, 0.249427, 0.279117, 0.34373, 0.540811, 0.757777, 1.9566", \
                        "0.117698, 0.12914, 0.139388, 0.151494, 0.162424, 0.172479, 0.181803, 0.203597, 0.222619, 0.255342, 0.291946, 0.324379, 0.383818, 0.564452, 0.769369, 1.95715", \
                        "0.133455, 0.146395, 0.158079, 0.171929, 0.184477, 0.195944, 0.206568, 0.231445, 0.253065, 0.290153, 0.331114, 0.366772, 0.429129, 0.596205, 0.789628, 1.95756", \
                        "0.147848, 0.162137, 0.175154, 0.190552, 0.204472, 0.217243, 0.22913, 0.25693, 0.281093, 0.322185, 0.367374, 0.406405, 0.473949, 0.633713, 0.817146, 1.95757", \
                        "0.161279, 0.176837, 0.190903, 0.207753, 0.222996, 0.236968, 0.249976, 0.280486, 0.306918, 0.352044, 0.401372, 0.443722, 0.5163, 0.675618, 0.849281, 1.95926");
                }
                fall_transition ("del_1_14_16") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values("0.00795999, 0.0100872, 0.0122281, 0.0150391, 0.0178496, 0.0206613, 0.0234704, 0.0308629, 0.0382544, 0.0530313, 0.0724871, 0.0919402, 0.130843, 0.233276, 0.335708, 0.875127", \
                        "0.00853982, 0.0104849, 0.0124863, 0.0151723, 0.0179208, 0.0206985, 0.0234947, 0.0308899, 0.0382891, 0.0530621, 0.0725084, 0.0919554, 0.130851, 0.233281, 0.335712, 0.875129", \
                        "0.0121967, 0.0141037, 0.015978, 0.0184278, 0.0207558, 0.0231271, 0.0255884, 0.0323124, 0.0392394, 0.0534483, 0.0725822, 0.0920108, 0.130919, 0.233317, 0.335735, 0.875137", \
                        "0.0163928, 0.0184738, 0.0204753, 0.0230199, 0.0254898, 0.0279239, 0.030343, 0.0365576, 0.0427304, 0.0559069, 0.0740781, 0.0927567, 0.131041, 0.23339, 0.335782, 0.87515", \
                        "0.0203552, 0.0226786, 0.0248628, 0.0276074, 0.0302168, 0.0327419, 0.0352139, 0.041578, 0.047792, 0.0599853, 0.0770606, 0.0949989, 0.132125, 0.2335, 0.335866, 0.875171", \
                        "0.0287379, 0.0315572, 0.0341895, 0.0374319, 0.0404653, 0.0433429, 0.0461332, 0.0530353, 0.0595442, 0.0720102, 0.0880868, 0.104006, 0.138211, 0.235159, 0.336127, 0.87526", \
                        "0.0364228, 0.0396913, 0.0427103, 0.0464095, 0.0498766, 0.0531236, 0.0562253, 0.0637936, 0.0708659, 0.0840087, 0.100346, 0.116328, 0.148006, 0.240051, 0.338123, 0.875442", \
                        "0.0447701, 0.0484515, 0.0518714, 0.0560424, 0.0599163, 0.0635692, 0.0670355, 0.0754257, 0.0831546, 0.0972268, 0.114354, 0.13063, 0.16234, 0.248795, 0.343383, 0.875655", \
                        "0.0527634, 0.0568091, 0.0605616, 0.0651342, 0.0693788, 0.0733721, 0.0771623, 0.0863542, 0.0946748, 0.109798, 0.127811, 0.144655, 0.176833, 0.260245, 0.351144, 0.876047", \
                        "0.068058, 0.0726211, 0.0769348, 0.0822009, 0.0871196, 0.0917299, 0.096099, 0.106634, 0.116203, 0.133285, 0.153221, 0.171488, 0.205327, 0.288671, 0.372612, 0.878993", \
                        "0.0848459, 0.089889, 0.0946513, 0.100606, 0.106138, 0.11136, 0.116291, 0.12826, 0.139014, 0.158194, 0.180376, 0.200413, 0.236653, 0.322721, 0.40478, 0.88863", \
                        "0.101008, 0.106361, 0.111533, 0.118013, 0.124069, 0.129844, 0.135288, 0.148434, 0.160379, 0.181505, 0.205783, 0.227456, 0.266379, 0.355906, 0.439148, 0.904075", \
                        "0.116479, 0.12221, 0.127731, 0.134668, 0.14116, 0.147375, 0.153334, 0.167653, 0.180548, 0.203525, 0.229774, 0.253108, 0.294641, 0.388192, 0.472874, 0.924203", \
                        "0.131428, 0.137357, 0.143186, 0.150628, 0.157633, 0.164221, 0.170604, 0.186, 0.199887, 0.224528, 0.252668, 0.277592, 0.321646, 0.419432, 0.506311, 0.948888");
                }
            }
        }
    }
}
