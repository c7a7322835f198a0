library ("case_1ps_ff") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "ff");
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_max_transition : 1500.0;
    default_output_pin_cap : 0.0;
    default_leakage_power_density : 0.0;
    default_operating_conditions : "case_typical";
    operating_conditions ("case_typical") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0.0);
    voltage_map("VNB", 0.0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    cell ("case_inv") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 4.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("10, 1500");
                    index_2("0.5, 330");
                    values("17, 1000", "190, 1700");
                }
            }
        }
    }
}
