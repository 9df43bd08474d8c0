/* Reader test case: pin A is never closed, so the library is not either */
library ("reader_unbalanced_brace") {
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
        pin ("Y") {
            direction : "output";
        }
    }
}
