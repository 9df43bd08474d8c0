/* Reader test case: the area attribute of the cell lacks its colon */
library ("reader_missing_colon") {
    delay_model : "table_lookup";
    cell ("sky130_fd_sc_hd__inv_1") {
        area 3.75;
        cell_footprint : "sky130_fd_sc_hd__inv";
    }
}
