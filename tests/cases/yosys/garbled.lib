library ("garbled") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    cell ("sm_inv_2") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }
