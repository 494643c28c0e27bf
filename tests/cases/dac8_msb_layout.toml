# DRC and LVS of dac8_msb drawn from a design variant, for tests/test_layout.py
include = "tests/cases/dac8_msb_layout.limits.toml"
name = "dac8_msb_layout-$variant"

[vars]
variant = "design"
gds = "build/layout/dac8_msb.gds"
schematic = "netlist/dac8_msb.spice"

[[cell]]
name = "dac8_msb"
layout = "$gds"
schematic = "$schematic"
ports = "VDD VSS IREF OUTP OUTN OUTP_ON OUTN_ON TRIM0 TRIM1 TRIM2 TRIM3 TRIMN0 TRIMN1 TRIMN2 TRIMN3"
