# ----------------------------------------------------------------------------
# isolation_cells.toml    two-input lpflow cells in the cells.toml format
# ----------------------------------------------------------------------------

[supplies.vpwr]
related_power_pin   = "VPWR"
related_ground_pin  = "VGND"
power_down_function = "(!VPWR+VGND)"
pg_pins = [
    { name = "VGND", pg_type = "primary_ground", level = "ground", related_bias_pin = "VNB" },
    { name = "VNB",  pg_type = "pwell",          level = "ground" },
    { name = "VPB",  pg_type = "nwell",          level = "supply" },
    { name = "VPWR", pg_type = "primary_power",  level = "supply", related_bias_pin = "VPB" },
]

[family.isobufsrc]
footprint = "sky130_fd_sc_hd__isobufsrc"
supplies  = "vpwr"
function  = "(A&!SLEEP)"
inputs    = ["A", "SLEEP"]
outputs   = ["X"]
isolation = { enable_pin = "SLEEP", data_pin = "A" }
cells     = ["sky130_fd_sc_hd__lpflow_isobufsrc_2"]

[family.inputiso1p]
footprint = "sky130_fd_sc_hd__inputiso1p"
supplies  = "vpwr"
function  = "(A) | (SLEEP)"
inputs    = ["A", "SLEEP"]
outputs   = ["X"]
isolation = { enable_pin = "SLEEP", data_pin = "A" }
cells     = ["sky130_fd_sc_hd__lpflow_inputiso1p_1"]
