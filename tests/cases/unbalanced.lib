/* ----------------------------------------------------------------------------
 * unbalanced.lib    cell group whose braces never close
 * ---------------------------------------------------------------------------- */

library ("ivcornerfit__tt_025C_1v80__sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
    technology ("cmos");
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
    }
}
