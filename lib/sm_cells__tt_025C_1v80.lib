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
    lu_table_template ("del_1_13_16") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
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
            capacitance : 0.00394487;
            rise_capacitance : 0.00394468;
            fall_capacitance : 0.00394506;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.2871510593;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_15_19") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000988205, 0.00147641, 0.0021972025, 0.002917995, 0.0036387875, 0.00435958, 0.006487935, 0.00861629, 0.010744645, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.05656935, 0.0751269, 0.112242, 0.2218365, 0.331431");
                    values("0.0145243, 0.0166389, 0.0186977, 0.0216604, 0.0245543, 0.0273968, 0.0302, 0.0383213, 0.0462995, 0.0541966, 0.0620438, 0.0850575, 0.107958, 0.153641, 0.220969, 0.288244, 0.422738, 0.819764, 1.21675", \
                        "0.0205601, 0.0224973, 0.0244261, 0.0272529, 0.0300568, 0.0328412, 0.0356083, 0.0437005, 0.0517042, 0.0596446, 0.0675389, 0.0906808, 0.113677, 0.159469, 0.226868, 0.29418, 0.428735, 0.825826, 1.22284", \
                        "0.0314416, 0.034577, 0.0373164, 0.0408767, 0.0440362, 0.0467501, 0.0494305, 0.0573484, 0.0652536, 0.0731409, 0.0810108, 0.104161, 0.12721, 0.173122, 0.240665, 0.308068, 0.442687, 0.839814, 1.23687", \
                        "0.0409801, 0.0451538, 0.0487844, 0.0534781, 0.0576176, 0.0613592, 0.0647994, 0.0737053, 0.0815033, 0.089313, 0.0971249, 0.120176, 0.143188, 0.189098, 0.256691, 0.324149, 0.458863, 0.856064, 1.25306", \
                        "0.0490651, 0.0541326, 0.0585363, 0.0642186, 0.0692173, 0.0737242, 0.0778569, 0.0885304, 0.0976733, 0.105738, 0.113496, 0.136441, 0.159391, 0.205248, 0.272831, 0.340308, 0.475069, 0.872389, 1.26938", \
                        "0.0648496, 0.0716085, 0.0774984, 0.0851046, 0.0917907, 0.0978089, 0.103317, 0.117476, 0.129517, 0.140159, 0.1498, 0.174372, 0.197177, 0.242863, 0.310339, 0.377783, 0.512558, 0.910011, 1.30713", \
                        "0.0785451, 0.0866397, 0.0937285, 0.102918, 0.111012, 0.118306, 0.124982, 0.142133, 0.156684, 0.169509, 0.181091, 0.210473, 0.235271, 0.280788, 0.348118, 0.415487, 0.550205, 0.947677, 1.34486", \
                        "0.0929739, 0.102318, 0.110546, 0.121263, 0.130742, 0.139302, 0.147149, 0.167328, 0.184446, 0.199516, 0.213105, 0.24746, 0.276292, 0.324711, 0.391869, 0.459132, 0.593742, 0.991154, 1.38836", \
                        "0.106516, 0.116905, 0.126095, 0.138116, 0.148789, 0.158453, 0.167325, 0.190194, 0.209619, 0.226722, 0.242135, 0.281034, 0.313579, 0.367821, 0.43577, 0.502921, 0.6374, 1.0347, 1.4319", \
                        "0.119466, 0.130761, 0.14079, 0.153945, 0.165666, 0.176307, 0.186098, 0.211392, 0.232918, 0.251885, 0.26898, 0.31209, 0.348095, 0.407911, 0.479777, 0.546818, 0.681155, 1.0783, 1.47547", \
                        "0.131986, 0.144084, 0.154853, 0.169027, 0.181687, 0.193206, 0.203824, 0.231328, 0.254786, 0.27548, 0.294138, 0.341188, 0.380444, 0.445525, 0.52328, 0.590797, 0.72499, 1.12196, 1.51908", \
                        "0.159701, 0.173386, 0.185618, 0.201788, 0.216307, 0.229574, 0.241848, 0.273804, 0.301214, 0.325469, 0.347374, 0.402683, 0.448811, 0.525089, 0.615725, 0.691552, 0.826263, 1.22277, 1.61973", \
                        "0.186323, 0.201327, 0.214787, 0.232642, 0.24873, 0.263461, 0.277133, 0.312883, 0.3437, 0.371058, 0.395826, 0.458496, 0.510815, 0.597272, 0.69971, 0.785065, 0.927777, 1.32378, 1.72053", \
                        "0.212205, 0.228363, 0.242884, 0.262198, 0.279637, 0.295656, 0.31055, 0.349615, 0.38344, 0.413552, 0.44088, 0.510206, 0.568189, 0.664031, 0.777436, 0.871691, 1.02809, 1.42496, 1.82147", \
                        "0.237536, 0.254713, 0.27019, 0.290813, 0.309463, 0.326616, 0.34259, 0.384629, 0.421136, 0.453742, 0.483387, 0.558801, 0.622013, 0.726591, 0.85028, 0.952922, 1.12276, 1.52628, 1.92252");
                }
                cell_fall ("del_1_15_19") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000988205, 0.00147641, 0.0021972025, 0.002917995, 0.0036387875, 0.00435958, 0.006487935, 0.00861629, 0.010744645, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.05656935, 0.0751269, 0.112242, 0.2218365, 0.331431");
                    values("0.00914672, 0.0101247, 0.0110678, 0.0124105, 0.0137102, 0.0149802, 0.01623, 0.0198469, 0.0234056, 0.0269362, 0.0304505, 0.0407822, 0.0510856, 0.0716719, 0.102039, 0.132395, 0.193096, 0.372312, 0.55152", \
                        "0.0120995, 0.0136276, 0.0149691, 0.0167121, 0.0182515, 0.0196202, 0.0208776, 0.0245309, 0.0281246, 0.0316836, 0.0352211, 0.0456, 0.0559303, 0.0765347, 0.106901, 0.137252, 0.197963, 0.37719, 0.556402", \
                        "0.0151903, 0.0175857, 0.0196937, 0.022441, 0.0248755, 0.0270797, 0.0291059, 0.034346, 0.0388318, 0.0428156, 0.046424, 0.0568186, 0.0671693, 0.0878067, 0.118209, 0.148578, 0.209272, 0.388443, 0.56766", \
                        "0.0165731, 0.0197336, 0.0225104, 0.0261255, 0.0293286, 0.03223, 0.0348983, 0.0418017, 0.0477067, 0.0529414, 0.0576895, 0.0698038, 0.0802652, 0.100882, 0.131281, 0.161653, 0.222363, 0.401511, 0.580646", \
                        "0.0168488, 0.0206581, 0.0239993, 0.0283472, 0.0321958, 0.0356805, 0.0388843, 0.0471729, 0.0542604, 0.0605406, 0.0662317, 0.0807227, 0.0929699, 0.114049, 0.144409, 0.174768, 0.23547, 0.414638, 0.593736", \
                        "0.0152781, 0.0203351, 0.0247685, 0.0305284, 0.0356234, 0.0402318, 0.0444658, 0.0554078, 0.0647547, 0.0730305, 0.0805245, 0.0995688, 0.115613, 0.142469, 0.174892, 0.20516, 0.265779, 0.444895, 0.624018", \
                        "0.0119791, 0.0180833, 0.0234291, 0.0303755, 0.0365168, 0.0420709, 0.0471711, 0.0603449, 0.0715878, 0.0815353, 0.0905371, 0.113394, 0.132619, 0.164732, 0.2033, 0.235768, 0.296231, 0.475204, 0.6543", \
                        "0.00694668, 0.0140946, 0.0203588, 0.0284973, 0.0356933, 0.0421982, 0.0481734, 0.0636024, 0.0767639, 0.0884025, 0.0989299, 0.125635, 0.148073, 0.185496, 0.230338, 0.268001, 0.331503, 0.510221, 0.68924", \
                        "0.00105588, 0.00913148, 0.0162104, 0.0254068, 0.0335427, 0.0408991, 0.0476595, 0.0651089, 0.0799902, 0.0931476, 0.105046, 0.135212, 0.160537, 0.202729, 0.253209, 0.295538, 0.366218, 0.54533, 0.724237", \
                        "-0.0054332, 0.00348344, 0.0112943, 0.0214557, 0.0304447, 0.0385804, 0.0460488, 0.0653446, 0.0818063, 0.0963593, 0.109513, 0.142857, 0.170832, 0.217405, 0.27306, 0.319672, 0.397394, 0.580531, 0.759292", \
                        "-0.0123597, -0.00268739, 0.00580484, 0.0168517, 0.0266294, 0.0354773, 0.0436078, 0.0646154, 0.0825435, 0.0983878, 0.112716, 0.149013, 0.179458, 0.23011, 0.290586, 0.341189, 0.425468, 0.615824, 0.79441", \
                        "-0.0295266, -0.0182968, -0.00842228, 0.00443869, 0.0158437, 0.026168, 0.0356618, 0.0602203, 0.0811949, 0.0997396, 0.116513, 0.159003, 0.194622, 0.253831, 0.324415, 0.383387, 0.481409, 0.697128, 0.875592", \
                        "-0.0478372, -0.0352767, -0.0241992, -0.00975641, 0.00307131, 0.0146985, 0.0253999, 0.0530952, 0.0767737, 0.0977282, 0.116681, 0.164719, 0.204984, 0.271879, 0.351557, 0.418048, 0.528427, 0.770697, 0.957094", \
                        "-0.0669306, -0.0532006, -0.0410598, -0.0251972, -0.0111008, 0.00170258, 0.0134876, 0.0440256, 0.0701587, 0.0933071, 0.114247, 0.167344, 0.21187, 0.285814, 0.37384, 0.447245, 0.568974, 0.835622, 1.03829", \
                        "-0.0866208, -0.0718072, -0.058729, -0.041573, -0.0263146, -0.0124507, 0.000328759, 0.0334841, 0.0618731, 0.0870339, 0.109823, 0.167603, 0.216075, 0.296587, 0.392384, 0.472232, 0.604541, 0.893893, 1.11342");
                }
                rise_transition ("del_1_15_19") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000988205, 0.00147641, 0.0021972025, 0.002917995, 0.0036387875, 0.00435958, 0.006487935, 0.00861629, 0.010744645, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.05656935, 0.0751269, 0.112242, 0.2218365, 0.331431");
                    values("0.00823481, 0.0107529, 0.0132708, 0.0169866, 0.0207007, 0.0244142, 0.0281267, 0.0390868, 0.0500447, 0.0610023, 0.0719585, 0.104309, 0.136658, 0.201354, 0.29687, 0.392386, 0.583418, 1.1475, 1.71158", \
                        "0.00912756, 0.0111766, 0.0133839, 0.0169853, 0.0207001, 0.0244142, 0.0281261, 0.0390864, 0.0500453, 0.0610017, 0.0719584, 0.104309, 0.136658, 0.201355, 0.296873, 0.392389, 0.58342, 1.1475, 1.71158", \
                        "0.0151061, 0.0173508, 0.0189277, 0.0213185, 0.0240304, 0.0269572, 0.0300422, 0.039779, 0.0501301, 0.0610018, 0.0719579, 0.104309, 0.136658, 0.201355, 0.296872, 0.392389, 0.583423, 1.14751, 1.71159", \
                        "0.020248, 0.0229639, 0.0253686, 0.0285554, 0.0314497, 0.0337317, 0.0361719, 0.0443043, 0.0533452, 0.0629717, 0.0730143, 0.104309, 0.136659, 0.201356, 0.296872, 0.392389, 0.583422, 1.14751, 1.71159", \
                        "0.0249208, 0.0281277, 0.0309232, 0.0345794, 0.037855, 0.0408692, 0.0436932, 0.0509067, 0.0588127, 0.0674588, 0.0766347, 0.105758, 0.136792, 0.201354, 0.296873, 0.392389, 0.583423, 1.14751, 1.71159", \
                        "0.034174, 0.0384747, 0.0421726, 0.046915, 0.051078, 0.0548446, 0.0583237, 0.0674585, 0.0755135, 0.0826454, 0.0901446, 0.115054, 0.142678, 0.202535, 0.296871, 0.39239, 0.583424, 1.14751, 1.7116", \
                        "0.0419806, 0.0472648, 0.0518049, 0.0575911, 0.0626314, 0.0671464, 0.0712734, 0.0819573, 0.0912016, 0.0995536, 0.107299, 0.129087, 0.153766, 0.208869, 0.298055, 0.392389, 0.583423, 1.14751, 1.7116", \
                        "0.049887, 0.0561469, 0.0615512, 0.0684523, 0.0744421, 0.0797934, 0.084653, 0.0970975, 0.107707, 0.117165, 0.125854, 0.148569, 0.170428, 0.22065, 0.304207, 0.394109, 0.583421, 1.14751, 1.7116", \
                        "0.0570526, 0.064141, 0.0703044, 0.0782071, 0.0850853, 0.0912113, 0.096779, 0.110937, 0.122884, 0.133449, 0.143066, 0.167998, 0.189733, 0.235714, 0.31412, 0.39987, 0.583576, 1.14751, 1.7116", \
                        "0.063734, 0.0715235, 0.0783424, 0.0871479, 0.0948318, 0.1017, 0.107929, 0.123739, 0.137004, 0.148648, 0.159193, 0.186253, 0.209672, 0.253129, 0.326802, 0.408673, 0.586219, 1.14751, 1.7116", \
                        "0.0700689, 0.0784735, 0.0858699, 0.0954865, 0.103913, 0.111451, 0.11831, 0.135697, 0.150242, 0.162964, 0.174412, 0.203576, 0.228568, 0.272239, 0.341636, 0.419854, 0.591559, 1.14751, 1.7116", \
                        "0.0838527, 0.0933756, 0.101889, 0.113059, 0.122968, 0.131893, 0.140034, 0.160798, 0.178125, 0.193211, 0.206709, 0.24063, 0.269217, 0.317954, 0.381804, 0.452444, 0.611682, 1.14751, 1.71159", \
                        "0.0968714, 0.10727, 0.116639, 0.129105, 0.140225, 0.150326, 0.15959, 0.18332, 0.203207, 0.220514, 0.23596, 0.274523, 0.306611, 0.360546, 0.427425, 0.491904, 0.639896, 1.1523, 1.7116", \
                        "0.109421, 0.120531, 0.130639, 0.144138, 0.156294, 0.167385, 0.17761, 0.203987, 0.226223, 0.245591, 0.262887, 0.305907, 0.341433, 0.400495, 0.472639, 0.536024, 0.674058, 1.16456, 1.71161", \
                        "0.121663, 0.133354, 0.144072, 0.158428, 0.171489, 0.183461, 0.194507, 0.223242, 0.247631, 0.26891, 0.287947, 0.335257, 0.374141, 0.438251, 0.515643, 0.582445, 0.712753, 1.18269, 1.71512");
                }
                fall_transition ("del_1_15_19") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000988205, 0.00147641, 0.0021972025, 0.002917995, 0.0036387875, 0.00435958, 0.006487935, 0.00861629, 0.010744645, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.05656935, 0.0751269, 0.112242, 0.2218365, 0.331431");
                    values("0.00352781, 0.00442793, 0.005423, 0.00695653, 0.00849153, 0.0100254, 0.0115603, 0.0160926, 0.0206249, 0.0251563, 0.0296883, 0.0430714, 0.0564526, 0.0832141, 0.122725, 0.162238, 0.241263, 0.474611, 0.707959", \
                        "0.00582523, 0.00682184, 0.00771442, 0.00877409, 0.00989716, 0.0111137, 0.0123927, 0.0164243, 0.0206972, 0.0251568, 0.029688, 0.0430702, 0.0564533, 0.0832159, 0.122734, 0.162247, 0.241267, 0.474614, 0.707962", \
                        "0.00994228, 0.011438, 0.0127498, 0.0144655, 0.0160005, 0.0174076, 0.0187182, 0.0221778, 0.0253025, 0.0287508, 0.0324296, 0.0441686, 0.0567327, 0.0832187, 0.122731, 0.162247, 0.24128, 0.474625, 0.707973", \
                        "0.0139609, 0.0159284, 0.0176345, 0.0198418, 0.0217998, 0.0235802, 0.0252279, 0.0295502, 0.0333254, 0.0367375, 0.0398437, 0.049584, 0.0605377, 0.0845059, 0.122735, 0.16225, 0.241278, 0.474647, 0.707989", \
                        "0.0175308, 0.0199073, 0.0219563, 0.0245936, 0.0269178, 0.0290238, 0.0309634, 0.0360218, 0.0404136, 0.0443621, 0.047991, 0.0574243, 0.0669754, 0.0886838, 0.124301, 0.162363, 0.241275, 0.474643, 0.707996", \
                        "0.0248135, 0.0279801, 0.0306995, 0.0341786, 0.0372263, 0.0399721, 0.042489, 0.0490039, 0.0546044, 0.0596055, 0.0641766, 0.0759937, 0.086182, 0.104422, 0.134889, 0.168769, 0.242278, 0.474647, 0.708008", \
                        "0.0313475, 0.0351669, 0.0384442, 0.0426349, 0.0462998, 0.0495897, 0.0525983, 0.0603565, 0.0669925, 0.0728981, 0.0782747, 0.0921039, 0.103958, 0.124232, 0.151135, 0.181402, 0.24911, 0.474644, 0.708012", \
                        "0.0383354, 0.0427984, 0.0466341, 0.051536, 0.0558216, 0.0596605, 0.0631751, 0.0722009, 0.0799008, 0.0867265, 0.0929255, 0.108813, 0.122366, 0.145433, 0.173869, 0.20066, 0.262375, 0.475828, 0.708012", \
                        "0.0449297, 0.049958, 0.0542819, 0.0598213, 0.0646565, 0.0690011, 0.072964, 0.0831412, 0.0917948, 0.0994581, 0.106405, 0.124154, 0.139244, 0.164839, 0.19624, 0.223252, 0.279601, 0.481653, 0.70801", \
                        "0.0512348, 0.0567769, 0.0615484, 0.067662, 0.0730028, 0.0777965, 0.0821775, 0.0934097, 0.102954, 0.111385, 0.119022, 0.138487, 0.155, 0.182924, 0.217064, 0.246334, 0.29973, 0.49122, 0.709899", \
                        "0.0573324, 0.0633308, 0.0685098, 0.0751448, 0.0809641, 0.0861849, 0.090948, 0.103165, 0.113528, 0.12268, 0.130969, 0.152049, 0.169884, 0.199988, 0.236688, 0.268069, 0.322052, 0.50366, 0.715141", \
                        "0.0707644, 0.0776874, 0.0836871, 0.0914419, 0.0982295, 0.104324, 0.109883, 0.124178, 0.136287, 0.146951, 0.156594, 0.181068, 0.201717, 0.236404, 0.27849, 0.314317, 0.375255, 0.540576, 0.736838", \
                        "0.08359, 0.0912903, 0.0980187, 0.106716, 0.114376, 0.12126, 0.127527, 0.143671, 0.157359, 0.169402, 0.180278, 0.207821, 0.230995, 0.269822, 0.316779, 0.356612, 0.424122, 0.585995, 0.76841", \
                        "0.09597, 0.104369, 0.111727, 0.12128, 0.129719, 0.137313, 0.144263, 0.162092, 0.177201, 0.190516, 0.202517, 0.232897, 0.258418, 0.301068, 0.352501, 0.396028, 0.469586, 0.637495, 0.807184", \
                        "0.108082, 0.117074, 0.125001, 0.135331, 0.144456, 0.152701, 0.160219, 0.179654, 0.196107, 0.210585, 0.22366, 0.256684, 0.284384, 0.330622, 0.386226, 0.433213, 0.512417, 0.691882, 0.851572");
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
            capacitance : 0.00223747;
            rise_capacitance : 0.00223745;
            fall_capacitance : 0.00223749;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002156085;
            rise_capacitance : 0.00215601;
            fall_capacitance : 0.00215616;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            max_capacitance : 0.1240933192;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_14_18") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.0007041375, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
                    values("0.0218381, 0.0238838, 0.0258918, 0.0298103, 0.0348074, 0.0396667, 0.0444252, 0.0491095, 0.0612107, 0.0731098, 0.0966147, 0.127293, 0.15784, 0.218767, 0.378881, 0.538858, 0.959951, 1.38099", \
                        "0.0270504, 0.0289482, 0.0308358, 0.0345798, 0.0394494, 0.0442576, 0.0490119, 0.0537196, 0.0659409, 0.0779785, 0.101723, 0.132624, 0.163321, 0.224436, 0.384747, 0.544787, 0.965971, 1.38705", \
                        "0.0401723, 0.0423593, 0.0443899, 0.0478977, 0.0525173, 0.0571366, 0.0617497, 0.0663536, 0.0784263, 0.0904257, 0.114235, 0.145301, 0.17616, 0.237531, 0.398214, 0.558443, 0.979776, 1.40085", \
                        "0.0520233, 0.0548728, 0.0575192, 0.0623429, 0.0679925, 0.0730735, 0.0775868, 0.0820913, 0.0939639, 0.10583, 0.1295, 0.160521, 0.191404, 0.252876, 0.413801, 0.574182, 0.995722, 1.41691", \
                        "0.0620753, 0.0655062, 0.0686877, 0.074473, 0.0812243, 0.08727, 0.0927946, 0.0979159, 0.109966, 0.121716, 0.145228, 0.176141, 0.206978, 0.268447, 0.429485, 0.589968, 1.01167, 1.43294", \
                        "0.0815311, 0.0860921, 0.0903209, 0.098003, 0.106944, 0.114923, 0.122187, 0.128893, 0.144607, 0.158337, 0.182282, 0.212935, 0.243609, 0.304922, 0.465951, 0.62654, 1.04848, 1.4699", \
                        "0.0981133, 0.103594, 0.108686, 0.11795, 0.128744, 0.138375, 0.147134, 0.155213, 0.174093, 0.190522, 0.218729, 0.250272, 0.280791, 0.3419, 0.502747, 0.663331, 1.08538, 1.5069", \
                        "0.11527, 0.121627, 0.12755, 0.138358, 0.150987, 0.162274, 0.172549, 0.182024, 0.204152, 0.223369, 0.256246, 0.292528, 0.323986, 0.384877, 0.545443, 0.705948, 1.12801, 1.54959", \
                        "0.131139, 0.138231, 0.144856, 0.156984, 0.171205, 0.183949, 0.195565, 0.206285, 0.231335, 0.253083, 0.290225, 0.331077, 0.366272, 0.428087, 0.588359, 0.748742, 1.17074, 1.59235", \
                        "0.160529, 0.168822, 0.176596, 0.190903, 0.207782, 0.222986, 0.236899, 0.249773, 0.279934, 0.30616, 0.350936, 0.400045, 0.442167, 0.51369, 0.674636, 0.834723, 1.25646, 1.67803", \
                        "0.192046, 0.201442, 0.210282, 0.226594, 0.24595, 0.263471, 0.279569, 0.294515, 0.329669, 0.360341, 0.412806, 0.470348, 0.519617, 0.602942, 0.774534, 0.934273, 1.35558, 1.77702", \
                        "0.221995, 0.232316, 0.242039, 0.260037, 0.28146, 0.300926, 0.318867, 0.335572, 0.375014, 0.409565, 0.468835, 0.533942, 0.58968, 0.683785, 0.874252, 1.03415, 1.45498, 1.87622", \
                        "0.250868, 0.262002, 0.272499, 0.291963, 0.315175, 0.336328, 0.35587, 0.374106, 0.417306, 0.45529, 0.520673, 0.592673, 0.654345, 0.758423, 0.968343, 1.13425, 1.5546, 1.9756", \
                        "0.278965, 0.290826, 0.302005, 0.322768, 0.347583, 0.370228, 0.391197, 0.410791, 0.457345, 0.498417, 0.569348, 0.647674, 0.714856, 0.828242, 1.05648, 1.2343, 1.65439, 2.07513");
                }
                cell_fall ("del_1_14_18") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.0007041375, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
                    values("0.0130871, 0.0140145, 0.0149208, 0.0166856, 0.0189446, 0.0211581, 0.0233437, 0.0255113, 0.0311682, 0.0367863, 0.0479717, 0.0626547, 0.0773176, 0.106619, 0.18375, 0.260864, 0.463894, 0.666916", \
                        "0.0170112, 0.0181075, 0.019129, 0.020907, 0.0231901, 0.0254337, 0.0276483, 0.0298417, 0.035553, 0.0412094, 0.0524441, 0.0671648, 0.0818512, 0.111181, 0.188323, 0.265423, 0.468458, 0.671485", \
                        "0.0219987, 0.023687, 0.0252611, 0.0281396, 0.0315173, 0.034554, 0.0373362, 0.0399207, 0.046, 0.0516706, 0.0629401, 0.0776976, 0.0924107, 0.121776, 0.198965, 0.276095, 0.479112, 0.682083", \
                        "0.0249369, 0.0271381, 0.0291903, 0.0329437, 0.0373488, 0.0413076, 0.0449304, 0.0482896, 0.0562051, 0.0631656, 0.0752478, 0.0899851, 0.104693, 0.134061, 0.211264, 0.288405, 0.491448, 0.694448", \
                        "0.026458, 0.0290892, 0.0315416, 0.0360259, 0.0412867, 0.0460137, 0.0503384, 0.0543464, 0.0637779, 0.0720502, 0.0863707, 0.102405, 0.117081, 0.146418, 0.2236, 0.300738, 0.503784, 0.706795", \
                        "0.0271541, 0.030606, 0.0338222, 0.0397021, 0.0465983, 0.052791, 0.0584529, 0.063698, 0.0760263, 0.0868169, 0.105424, 0.126118, 0.144102, 0.175145, 0.25217, 0.329255, 0.532259, 0.735264", \
                        "0.0256621, 0.0297933, 0.0336434, 0.0406817, 0.0489364, 0.0563491, 0.0631269, 0.0694023, 0.0841488, 0.0970436, 0.119245, 0.143869, 0.165199, 0.201778, 0.28092, 0.357897, 0.560798, 0.763769", \
                        "0.022381, 0.0271879, 0.0316666, 0.0398604, 0.0494717, 0.0581055, 0.0660004, 0.0733106, 0.0904848, 0.105497, 0.131321, 0.159918, 0.184637, 0.226899, 0.314257, 0.391056, 0.593772, 0.796675", \
                        "0.0180031, 0.0234056, 0.0284441, 0.0376593, 0.0484725, 0.0581902, 0.0670809, 0.0753112, 0.0946525, 0.111557, 0.140624, 0.17278, 0.200546, 0.247929, 0.345438, 0.424366, 0.626834, 0.829641", \
                        "0.00713086, 0.0135658, 0.0195715, 0.0305606, 0.0434659, 0.055073, 0.0656962, 0.0755342, 0.0986729, 0.118901, 0.153685, 0.192134, 0.22529, 0.281754, 0.397359, 0.48887, 0.693212, 0.895752", \
                        "-0.00765409, -0.000203145, 0.00675064, 0.0194895, 0.0344578, 0.0479247, 0.0602575, 0.0716922, 0.0986009, 0.12214, 0.162642, 0.207414, 0.246, 0.311629, 0.44557, 0.551094, 0.770113, 0.972237", \
                        "-0.0239829, -0.0156446, -0.00787247, 0.00639281, 0.0231634, 0.0382781, 0.0521175, 0.0649621, 0.0951855, 0.121659, 0.167237, 0.217644, 0.261081, 0.334924, 0.485348, 0.603509, 0.846051, 1.04902", \
                        "-0.0414005, -0.0322862, -0.0237548, -0.00812506, 0.0102645, 0.0268466, 0.04205, 0.0561669, 0.0893966, 0.118519, 0.168705, 0.224231, 0.272102, 0.353459, 0.519003, 0.648782, 0.914289, 1.12608", \
                        "-0.0596109, -0.0497947, -0.0405851, -0.0237269, -0.00383479, 0.0140912, 0.0305355, 0.045811, 0.0817982, 0.113367, 0.167781, 0.228051, 0.280011, 0.368338, 0.547945, 0.688549, 0.975502, 1.20253");
                }
                rise_transition ("del_1_14_18") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.0007041375, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
                    values("0.0156735, 0.0180467, 0.0204202, 0.0251653, 0.0314122, 0.0376586, 0.0439035, 0.0501485, 0.066591, 0.083032, 0.115913, 0.1592, 0.202486, 0.289057, 0.517007, 0.744956, 1.34517, 1.94538", \
                        "0.0156739, 0.0180472, 0.02042, 0.0251657, 0.0314122, 0.0376583, 0.0439039, 0.0501486, 0.0665907, 0.0830321, 0.115913, 0.1592, 0.202486, 0.289058, 0.517008, 0.744957, 1.34517, 1.94538", \
                        "0.0201627, 0.021802, 0.0235567, 0.0273205, 0.0326466, 0.0382674, 0.0441024, 0.0501491, 0.0665909, 0.0830321, 0.115912, 0.159199, 0.202486, 0.289058, 0.517008, 0.744957, 1.34517, 1.94538", \
                        "0.0272334, 0.0292243, 0.0311042, 0.0340097, 0.0382837, 0.0429846, 0.047996, 0.0532459, 0.067892, 0.0833661, 0.115912, 0.159199, 0.202486, 0.289058, 0.517007, 0.744957, 1.34517, 1.94538", \
                        "0.0329214, 0.0351979, 0.0373311, 0.0412725, 0.0458992, 0.0498348, 0.0541596, 0.0587758, 0.071963, 0.0861976, 0.116632, 0.159199, 0.202486, 0.289057, 0.517007, 0.744957, 1.34517, 1.94538", \
                        "0.044447, 0.047386, 0.0501111, 0.0550683, 0.0608885, 0.0661579, 0.0710416, 0.0756343, 0.0865159, 0.0983734, 0.124781, 0.162991, 0.20361, 0.289058, 0.517008, 0.744957, 1.34517, 1.94538", \
                        "0.0542573, 0.0578368, 0.0611372, 0.0670965, 0.074011, 0.0801904, 0.0858585, 0.091134, 0.103732, 0.114846, 0.137985, 0.172528, 0.210064, 0.290582, 0.517008, 0.744957, 1.34517, 1.94538", \
                        "0.0641046, 0.0683609, 0.0722736, 0.0793286, 0.0874771, 0.0946948, 0.101258, 0.10732, 0.121627, 0.134318, 0.156742, 0.187715, 0.222106, 0.297407, 0.517008, 0.744957, 1.34517, 1.94538", \
                        "0.0728975, 0.0777435, 0.0822161, 0.0902837, 0.0995911, 0.107812, 0.115253, 0.122091, 0.138091, 0.152125, 0.176762, 0.205821, 0.237469, 0.308044, 0.518503, 0.744957, 1.34517, 1.94538", \
                        "0.0884762, 0.0942928, 0.0996972, 0.109525, 0.120915, 0.130995, 0.14009, 0.148416, 0.167723, 0.18442, 0.213151, 0.245548, 0.2745, 0.337006, 0.530925, 0.746554, 1.34517, 1.94538", \
                        "0.104441, 0.11114, 0.117381, 0.128861, 0.142265, 0.154204, 0.165023, 0.174918, 0.197817, 0.217464, 0.250857, 0.287789, 0.320179, 0.378599, 0.555924, 0.758862, 1.34517, 1.94538", \
                        "0.119212, 0.12656, 0.133485, 0.146292, 0.161391, 0.174905, 0.187238, 0.198542, 0.224744, 0.247198, 0.285104, 0.326522, 0.362387, 0.424808, 0.588722, 0.780092, 1.34589, 1.94538", \
                        "0.133211, 0.1411, 0.148574, 0.162483, 0.178993, 0.193904, 0.207527, 0.220113, 0.249313, 0.274389, 0.31664, 0.362457, 0.40175, 0.469341, 0.627104, 0.807892, 1.35299, 1.94538", \
                        "0.146644, 0.155026, 0.16299, 0.177809, 0.195529, 0.211627, 0.226412, 0.240114, 0.272066, 0.299611, 0.345962, 0.396074, 0.438755, 0.511502, 0.669538, 0.840756, 1.36636, 1.94576");
                }
                fall_transition ("del_1_14_18") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.0007041375, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636");
                    values("0.00792317, 0.00899575, 0.010067, 0.0122078, 0.0150241, 0.0178378, 0.0206488, 0.0234595, 0.030855, 0.038248, 0.0530292, 0.0724845, 0.0919385, 0.130843, 0.233276, 0.335708, 0.605418, 0.875127", \
                        "0.00953618, 0.0103356, 0.0111785, 0.0129629, 0.015449, 0.0180408, 0.0207083, 0.0234523, 0.0308543, 0.038248, 0.0530289, 0.0724849, 0.0919384, 0.130843, 0.233278, 0.335711, 0.60542, 0.875129", \
                        "0.0142775, 0.0154606, 0.0165854, 0.0186974, 0.0212771, 0.0234952, 0.0254929, 0.0276001, 0.0335676, 0.0399668, 0.0535642, 0.0724828, 0.0919387, 0.130843, 0.233278, 0.335711, 0.605426, 0.875136", \
                        "0.0190953, 0.0205129, 0.0218446, 0.0243135, 0.0272806, 0.030021, 0.0325979, 0.0350446, 0.0408997, 0.0462434, 0.0579956, 0.0749464, 0.0929387, 0.130843, 0.233278, 0.335711, 0.605425, 0.875138", \
                        "0.0235059, 0.0251603, 0.0267034, 0.0295351, 0.0328999, 0.035977, 0.038846, 0.0415549, 0.0481358, 0.0541614, 0.0649463, 0.0801979, 0.0967609, 0.132306, 0.233279, 0.335711, 0.605424, 0.875139", \
                        "0.0324622, 0.034617, 0.0366105, 0.0402359, 0.0444758, 0.0482986, 0.0518201, 0.0551103, 0.0629866, 0.0700764, 0.0827967, 0.097699, 0.111702, 0.142596, 0.235138, 0.335712, 0.605425, 0.875135", \
                        "0.0403684, 0.0429492, 0.045333, 0.0496552, 0.0546869, 0.0591943, 0.0633219, 0.0671539, 0.0762475, 0.084342, 0.098682, 0.115298, 0.130362, 0.158479, 0.24322, 0.338008, 0.605426, 0.875138", \
                        "0.0487031, 0.0517046, 0.0544746, 0.0595081, 0.0653521, 0.070568, 0.0753333, 0.0797441, 0.0901437, 0.0993219, 0.115428, 0.133864, 0.150397, 0.180122, 0.257702, 0.346457, 0.605426, 0.875139", \
                        "0.056479, 0.0598477, 0.0629732, 0.0686237, 0.0751968, 0.0810598, 0.0864008, 0.0913424, 0.102946, 0.113148, 0.130922, 0.151086, 0.169025, 0.200967, 0.275955, 0.359222, 0.607549, 0.875139", \
                        "0.070913, 0.0749298, 0.0786514, 0.0853945, 0.0932343, 0.100237, 0.106609, 0.112492, 0.126285, 0.138346, 0.159201, 0.182585, 0.203159, 0.23932, 0.318787, 0.393527, 0.622661, 0.877325", \
                        "0.0863131, 0.0909639, 0.0952872, 0.103118, 0.112224, 0.120353, 0.127745, 0.134581, 0.150587, 0.164564, 0.188618, 0.215401, 0.238797, 0.279479, 0.367244, 0.441932, 0.652319, 0.892228", \
                        "0.100838, 0.106056, 0.110888, 0.119672, 0.129894, 0.139039, 0.147358, 0.155034, 0.173028, 0.188713, 0.215673, 0.245591, 0.271583, 0.316501, 0.412122, 0.492253, 0.690956, 0.917425", \
                        "0.114721, 0.120433, 0.125738, 0.135394, 0.146632, 0.156681, 0.165844, 0.174298, 0.194096, 0.211335, 0.240981, 0.273793, 0.302229, 0.351142, 0.454256, 0.539685, 0.735994, 0.950188", \
                        "0.128136, 0.134301, 0.14003, 0.150438, 0.16263, 0.173531, 0.183477, 0.192635, 0.214092, 0.232829, 0.264937, 0.300485, 0.331194, 0.383899, 0.494176, 0.584702, 0.785181, 0.988811");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_13_16") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values("0.0346012, 0.0382496, 0.041829, 0.0464699, 0.0510544, 0.0555994, 0.0601153, 0.0719141, 0.0836296, 0.106931, 0.137477, 0.167952, 0.228808, 0.388865, 0.548827, 1.39095", \
                        "0.0396654, 0.0433272, 0.0469282, 0.0516055, 0.0562302, 0.0608155, 0.0653706, 0.0772619, 0.0890538, 0.112469, 0.143115, 0.173658, 0.2346, 0.394728, 0.554696, 1.39687", \
                        "0.0530373, 0.0566312, 0.0601828, 0.0648146, 0.0694102, 0.0739791, 0.0785266, 0.0904253, 0.102246, 0.125739, 0.156484, 0.18711, 0.248173, 0.408477, 0.568542, 1.4107", \
                        "0.0688081, 0.0726918, 0.0762182, 0.0807885, 0.0853351, 0.0898628, 0.0943761, 0.106211, 0.117993, 0.141454, 0.172204, 0.202854, 0.263973, 0.424393, 0.584529, 1.42686", \
                        "0.082502, 0.0871048, 0.0913797, 0.0966167, 0.101496, 0.106032, 0.110516, 0.122283, 0.134016, 0.157414, 0.188125, 0.218762, 0.279888, 0.440364, 0.600546, 1.443", \
                        "0.109132, 0.11517, 0.120769, 0.127613, 0.133971, 0.139936, 0.145574, 0.159185, 0.171418, 0.194676, 0.225257, 0.255816, 0.31687, 0.477339, 0.637566, 1.48019", \
                        "0.131705, 0.138968, 0.145705, 0.153934, 0.161575, 0.168734, 0.175489, 0.191763, 0.206368, 0.232147, 0.262723, 0.293189, 0.354127, 0.51449, 0.674704, 1.51741", \
                        "0.175667, 0.185231, 0.194133, 0.205028, 0.21514, 0.224622, 0.233563, 0.255076, 0.274323, 0.308117, 0.346245, 0.379659, 0.440596, 0.600577, 0.760647, 1.60329", \
                        "0.213453, 0.224859, 0.235502, 0.248557, 0.260704, 0.272111, 0.282878, 0.308797, 0.331996, 0.37267, 0.418421, 0.458337, 0.527081, 0.687087, 0.84694, 1.6893", \
                        "0.252804, 0.265942, 0.278258, 0.293387, 0.307513, 0.320783, 0.333348, 0.363645, 0.390805, 0.438457, 0.49202, 0.538654, 0.61865, 0.787129, 0.946704, 1.7886", \
                        "0.28935, 0.303937, 0.31764, 0.334546, 0.35035, 0.36526, 0.379366, 0.413484, 0.444132, 0.498007, 0.558603, 0.611333, 0.701614, 0.887265, 1.04671, 1.88804", \
                        "0.323981, 0.339855, 0.354758, 0.373214, 0.39048, 0.406793, 0.422281, 0.45979, 0.493563, 0.553061, 0.620083, 0.678419, 0.778221, 0.982736, 1.1469, 1.9876", \
                        "0.357192, 0.374203, 0.390249, 0.410037, 0.428634, 0.446211, 0.4629, 0.503472, 0.540077, 0.604702, 0.677645, 0.741187, 0.84989, 1.07218, 1.24717, 2.08729");
                }
                cell_fall ("del_1_13_16") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values("0.0159342, 0.0177082, 0.0194271, 0.0216431, 0.0238279, 0.0259941, 0.0281482, 0.0337855, 0.0393958, 0.0505787, 0.0652668, 0.0799368, 0.109252, 0.186411, 0.263543, 0.669648", \
                        "0.0198023, 0.0216909, 0.0234615, 0.0257211, 0.0279388, 0.0301315, 0.0323075, 0.0379878, 0.0436272, 0.054847, 0.0695642, 0.0842535, 0.113595, 0.190773, 0.267907, 0.674027", \
                        "0.0255553, 0.028164, 0.0305277, 0.0333886, 0.0360533, 0.0385807, 0.0410074, 0.0470275, 0.0527322, 0.0640272, 0.0788029, 0.0935287, 0.122913, 0.200139, 0.277299, 0.683411", \
                        "0.0296337, 0.0330154, 0.0360419, 0.0396441, 0.0429318, 0.045989, 0.0488717, 0.0558849, 0.0623566, 0.0743797, 0.0892616, 0.104043, 0.133494, 0.210794, 0.287984, 0.694159", \
                        "0.0321881, 0.0362674, 0.0399049, 0.0442142, 0.0481221, 0.0517284, 0.0550993, 0.0631652, 0.0704387, 0.083633, 0.0995134, 0.114459, 0.143997, 0.221394, 0.298624, 0.704863", \
                        "0.0348943, 0.0403793, 0.0452493, 0.050993, 0.0561753, 0.0609321, 0.0653541, 0.0758054, 0.0850318, 0.101192, 0.119773, 0.136694, 0.167935, 0.245676, 0.323037, 0.72947", \
                        "0.0350209, 0.0417275, 0.0476736, 0.0546695, 0.0609657, 0.066732, 0.0720796, 0.084672, 0.0957215, 0.114858, 0.136369, 0.155439, 0.189696, 0.269765, 0.347309, 0.754011", \
                        "0.0301293, 0.0392688, 0.047334, 0.0568044, 0.0653049, 0.0730703, 0.080254, 0.0971041, 0.111809, 0.137065, 0.165023, 0.189257, 0.23112, 0.322357, 0.402753, 0.810371", \
                        "0.0212823, 0.0324602, 0.0423266, 0.053907, 0.0642873, 0.0737611, 0.082519, 0.103025, 0.120879, 0.151441, 0.185108, 0.214102, 0.263581, 0.36727, 0.454882, 0.866456", \
                        "0.00833126, 0.0215723, 0.0332476, 0.0469493, 0.0592265, 0.0704359, 0.0807913, 0.105023, 0.126093, 0.162105, 0.201659, 0.235612, 0.293223, 0.411555, 0.507979, 0.930759", \
                        "-0.00641451, 0.00863801, 0.0219095, 0.037472, 0.0514435, 0.0641987, 0.075985, 0.103559, 0.127535, 0.168476, 0.213377, 0.251844, 0.316938, 0.449409, 0.555101, 0.994701", \
                        "-0.0222678, -0.00567087, 0.00900669, 0.0262762, 0.0417685, 0.0559121, 0.0689996, 0.0996255, 0.126256, 0.171721, 0.221562, 0.264217, 0.336268, 0.48214, 0.597181, 1.05822", \
                        "-0.0390057, -0.0210033, -0.00500612, 0.013783, 0.0306753, 0.0460968, 0.0603768, 0.0938129, 0.122901, 0.172587, 0.227029, 0.273599, 0.352179, 0.510753, 0.634954, 1.11917");
                }
                rise_transition ("del_1_13_16") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values("0.0250409, 0.029866, 0.0346708, 0.0409789, 0.0472745, 0.0535619, 0.0598435, 0.076365, 0.0928692, 0.125848, 0.169232, 0.212593, 0.299275, 0.527407, 0.755468, 1.95617", \
                        "0.0250412, 0.0298659, 0.0346709, 0.0409789, 0.0472746, 0.0535618, 0.0598434, 0.0763649, 0.0928694, 0.125848, 0.169232, 0.212593, 0.299276, 0.527407, 0.755469, 1.95617", \
                        "0.0259711, 0.0304091, 0.0349303, 0.0409919, 0.0472742, 0.053562, 0.0598434, 0.0763649, 0.0928693, 0.125848, 0.169232, 0.212593, 0.299275, 0.527407, 0.755469, 1.95618", \
                        "0.0309943, 0.0347983, 0.0387362, 0.0440922, 0.0496112, 0.0552668, 0.0610388, 0.0766819, 0.0928721, 0.125848, 0.169232, 0.212593, 0.299276, 0.527407, 0.755469, 1.95617", \
                        "0.0373456, 0.0412877, 0.0447531, 0.0495111, 0.0544681, 0.0595982, 0.064878, 0.0793524, 0.0944663, 0.126021, 0.169232, 0.212593, 0.299276, 0.527407, 0.755469, 1.95617", \
                        "0.0497044, 0.0546989, 0.0592429, 0.0647242, 0.0697877, 0.0744485, 0.0788502, 0.0910877, 0.104169, 0.132216, 0.171722, 0.21315, 0.299276, 0.527407, 0.755469, 1.95618", \
                        "0.0606397, 0.0665575, 0.0718985, 0.0782866, 0.0841339, 0.0895717, 0.0946946, 0.107024, 0.118578, 0.143671, 0.179845, 0.218435, 0.300225, 0.527407, 0.755469, 1.95618", \
                        "0.0819927, 0.089888, 0.0969533, 0.105329, 0.112909, 0.119891, 0.126394, 0.141851, 0.155628, 0.180043, 0.210337, 0.2434, 0.315808, 0.528468, 0.755469, 1.95618", \
                        "0.0997826, 0.109424, 0.11805, 0.128244, 0.137462, 0.145902, 0.153732, 0.172172, 0.188384, 0.216657, 0.248851, 0.27843, 0.34308, 0.539811, 0.75669, 1.95618", \
                        "0.117484, 0.128898, 0.139124, 0.151241, 0.162188, 0.172197, 0.181453, 0.203175, 0.22212, 0.254768, 0.291301, 0.323522, 0.383004, 0.563618, 0.768126, 1.95618", \
                        "0.133232, 0.146194, 0.157847, 0.171689, 0.184188, 0.195624, 0.206231, 0.231037, 0.252605, 0.289494, 0.330312, 0.365903, 0.42815, 0.595305, 0.78851, 1.95618", \
                        "0.147645, 0.161986, 0.174889, 0.190256, 0.20416, 0.216944, 0.228775, 0.256495, 0.280542, 0.321555, 0.366578, 0.405487, 0.472779, 0.632672, 0.815482, 1.95618", \
                        "0.161093, 0.176627, 0.190679, 0.207457, 0.222652, 0.236634, 0.249622, 0.280043, 0.306469, 0.351427, 0.400558, 0.442754, 0.515055, 0.674197, 0.847576, 1.95645");
                }
                fall_transition ("del_1_13_16") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
                    index_2("0.0005, 0.000908275, 0.00131655, 0.00185406, 0.00239157, 0.00292908, 0.00346659, 0.00488191, 0.00629723, 0.00912787, 0.0128545275, 0.016581185, 0.0240345, 0.04365985, 0.0632852, 0.166636");
                    values("0.00796355, 0.0100895, 0.0122213, 0.0150307, 0.0178403, 0.0206502, 0.0234605, 0.030855, 0.0382483, 0.0530292, 0.0724851, 0.0919387, 0.130843, 0.233276, 0.335708, 0.875127", \
                        "0.00871528, 0.0106168, 0.0125854, 0.015236, 0.0179415, 0.0207011, 0.0234865, 0.0308596, 0.0382491, 0.0530289, 0.0724843, 0.0919384, 0.130843, 0.233279, 0.335712, 0.875129", \
                        "0.0126763, 0.0145133, 0.0163374, 0.0187291, 0.0210276, 0.0233482, 0.0257667, 0.0324029, 0.0392732, 0.0534157, 0.072508, 0.0919382, 0.130844, 0.233278, 0.335711, 0.875138", \
                        "0.017147, 0.0191431, 0.0210697, 0.0235325, 0.0259437, 0.0283219, 0.0306814, 0.0368268, 0.0429103, 0.0559531, 0.0740299, 0.0926751, 0.130872, 0.233279, 0.33571, 0.875138", \
                        "0.0213501, 0.0235542, 0.0256511, 0.0282914, 0.0308284, 0.0332951, 0.0357115, 0.0419338, 0.0480554, 0.0601485, 0.0770869, 0.0948955, 0.131922, 0.233278, 0.33571, 0.875137", \
                        "0.0301996, 0.0328546, 0.0353558, 0.0384562, 0.0413851, 0.0441815, 0.0468725, 0.0536025, 0.0600041, 0.0723293, 0.0881938, 0.104021, 0.138005, 0.23475, 0.335724, 0.875138", \
                        "0.0382927, 0.0413305, 0.0441857, 0.0477128, 0.0510259, 0.0541624, 0.057168, 0.0645698, 0.0714692, 0.0844054, 0.100581, 0.116386, 0.147919, 0.239561, 0.33759, 0.875136", \
                        "0.0553524, 0.0590687, 0.0625789, 0.0669293, 0.0710025, 0.0748547, 0.0785115, 0.087423, 0.0955773, 0.110422, 0.128179, 0.144869, 0.176802, 0.259858, 0.350346, 0.875136", \
                        "0.07109, 0.0752933, 0.0793201, 0.0843254, 0.0890176, 0.0934728, 0.0976993, 0.107967, 0.117292, 0.134057, 0.153732, 0.171802, 0.205365, 0.288301, 0.371861, 0.877494", \
                        "0.0881003, 0.092759, 0.0972761, 0.102907, 0.108241, 0.113286, 0.118082, 0.129723, 0.140284, 0.159144, 0.181014, 0.200795, 0.236771, 0.322196, 0.404065, 0.886825", \
                        "0.10415, 0.109219, 0.114156, 0.120354, 0.12625, 0.131828, 0.137126, 0.150051, 0.161725, 0.182534, 0.206476, 0.227963, 0.266519, 0.35543, 0.438234, 0.901986", \
                        "0.119342, 0.124818, 0.130149, 0.136913, 0.143313, 0.149379, 0.155182, 0.169264, 0.181989, 0.204608, 0.23057, 0.253674, 0.294798, 0.387705, 0.472096, 0.922121", \
                        "0.133844, 0.139691, 0.145408, 0.152683, 0.159567, 0.166154, 0.172397, 0.18755, 0.201316, 0.225663, 0.2535, 0.278203, 0.321859, 0.41897, 0.505427, 0.946438");
                }
            }
        }
    }
}
