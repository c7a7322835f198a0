/* parser case */
library (small_case) {
    define(def_sim_opt, library, string);
    technology("cmos");
    delay_model : table_lookup;
    time_unit : "1ns" ;
    capacitive_load_unit(1.0000000000, "pf");
    library_features("report_delay_calculation");
    bus_naming_style : "%s[%d]";
    revision : 1.5  // trailing comment, no semicolon
    comment : "a // inside quotes";
    cell ("case_buf") {
        area : 2.5;
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_3") {
                    index_1("0.01, \
                        0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("1, 2, 3", \
                        "4, 5, 6");
                }
            }
        }
    }
    statetable ("CLK GATE", "M0") {
        table : "L L : - : L,\
                 H - : - : N";
    }
}
