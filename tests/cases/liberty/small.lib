/* Reader test library, written for these tests with made-up values.
   Each statement sits on the line the tests expect. */
library ("reader_small") {
    define (def_sim_opt, library, string);
    technology ("cmos");
    delay_model : "table_lookup";
    leakage_power_unit : "1nW";
    nom_voltage : 1.8;
    default_max_transition : 1.5e+00;
    in_place_swap_mode : match_footprint;
    // Loads in picofarads
    capacitive_load_unit (1, "pf");
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    };
    lu_table_template (del_2_2) {
        variable_1 : input_net_transition;
        index_1 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.75;
        leakage_power () {
            value : 2.5e-3;
            when : "!A&!B";
        }
        leakage_power () {
            value : 4.1E-03; /* inline */
            when : "A B";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                cell_rise (del_2_2) {
                    index_1 ("0.01, 0.5");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
            }
        }
        pin (A) { direction : input; capacitance : 0.0017 ; }
        pin (B) { direction : input; capacitance : 0.0016 ; }
        max_fanout : 2 * 5;
        comment : "one line \
and the next";
    }
}
