{%- from "mos.j2" import mos %}
{%- macro cell_core() %}

* four source tiles
{%- for tile in "ABCD" %}
{{- mos("M1" ~ tile, "X", "VBN", "VSS", "VSS", devices.tile) }}
{%- endfor %}

* cascode
{{- mos("M2", "Y", "VBC", "X", "VSS", devices.cascode) }}

* switches
{{- mos("SP", "OUTP", "OUTP_ON", "Y", "VSS", devices.switch) }}
{{- mos("SN", "OUTN", "OUTN_ON", "Y", "VSS", devices.switch) }}
{%- endmacro %}
{%- macro cell_trim() %}

* trim sources of 1, 2, 4 and 8 steps, each steered into X or to VDD
{%- for bit in range(4) %}
{%- set steps = 2 ** bit %}
{{- mos("MT" ~ steps, "T" ~ steps, "VBT", "VSS", "VSS", devices["trim_source_%d" % steps]) }}
{{- mos("SX" ~ steps, "X", "TRIM" ~ bit, "T" ~ steps, "VSS", devices.trim_switch) }}
{{- mos("SV" ~ steps, "VDD", "TRIMN" ~ bit, "T" ~ steps, "VSS", devices.trim_switch) }}
{%- endfor %}

* push of 7.5 steps into X
{{- mos("MTP", "X", "VBP", "VDD", "VDD", devices.trim_push) }}
{%- endmacro %}
.subckt dac8_bias VDD VSS VBN VBC VBP VBT

* diode tile with its cascode
{{- mos("MB", "XB", "VBN", "VSS", "VSS", devices.tile) }}
{{- mos("MBC", "VBN", "VBC", "XB", "VSS", devices.bias_cascode) }}

* unit mirror for VBP
* XMR has no cascode. One on VBC gave the bias loop a second operating point with no current,
* with VBC low and that cascode off, and one static run settled there with IREF at 14 V.
{{- mos("MR", "VBP", "VBN", "VSS", "VSS", devices.unit) }}
{{- mos("MP1", "VBP", "VBP", "VDD", "VDD", devices.bias_pmos) }}

* cascode bias
{{- mos("MP2", "VBC", "VBP", "VDD", "VDD", devices.bias_pmos) }}
{{- mos("MD", "VBC", "VBC", "VSS", "VSS", devices.cascode_diode) }}

* trim bias, one finger of the trim diode for every step
{{- mos("MPT", "VBT", "VBP", "VDD", "VDD", devices.trim_bias_pmos) }}
{{- mos("MTD", "VBT", "VBT", "VSS", "VSS", devices.trim_diode) }}
.ends dac8_bias

.subckt dac8_cell VDD VSS VBN VBC VBP VBT OUTP OUTN OUTP_ON OUTN_ON
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIMN0 TRIMN1 TRIMN2 TRIMN3
{{- cell_core() }}

{{- cell_trim() }}
.ends dac8_cell
