/* Reader test case: the when string of the first leakage group is not closed */
library ("reader_unterminated_string") {
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            when : "!A;
            value : 1.0;
        }
    }
}
