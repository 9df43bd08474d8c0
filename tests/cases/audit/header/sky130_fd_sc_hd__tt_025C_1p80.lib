/* The header mapping case with a condition name that does not parse: 1p80 where the kit writes 1v80 */
library ("sky130_fd_sc_hd__tt_025C_1p80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1p80";
    operating_conditions ("tt_025C_1p80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VSS", 0.0000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("sky130_fd_sc_hd__nand2_1") {
        leakage_power () {
            value : 0.0012000000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0023000000;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0034000000;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0045000000;
            when : "A&B";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.0028500000;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.0016000000;
            when : "!A";
        }
        leakage_power () {
            value : 0.0230000000;
            when : "A";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.0123000000;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
