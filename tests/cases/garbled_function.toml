# ----------------------------------------------------------------------------
# garbled_function.toml    family whose function does not parse
# ----------------------------------------------------------------------------

[supplies.vpwr]
related_power_pin  = "VPWR"
related_ground_pin = "VGND"
pg_pins = [
    { name = "VGND", pg_type = "primary_ground", level = "ground" },
    { name = "VPWR", pg_type = "primary_power",  level = "supply" },
]

[family.broken]
footprint = "sky130_fd_sc_hd__isobufsrc"
supplies  = "vpwr"
function  = "(A&!)SLEEP"
inputs    = ["A", "SLEEP"]
outputs   = ["X"]
cells     = ["sky130_fd_sc_hd__lpflow_isobufsrc_2"]
