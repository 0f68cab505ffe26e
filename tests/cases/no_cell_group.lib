/* ----------------------------------------------------------------------------
 * no_cell_group.lib    library header with no cell group
 * ---------------------------------------------------------------------------- */

library ("ivcornerfit__tt_025C_1v80__sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    default_max_transition : 1.5000000000;
}
