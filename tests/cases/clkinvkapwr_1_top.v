// ----------------------------------------------------------------------------
// clkinvkapwr_1_top.v    one inverter between two ports
// ----------------------------------------------------------------------------

module top (a, y);
  input  a;
  output y;

  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 inverter (.A(a), .Y(y));
endmodule
