{%- from "mos.j2" import mos %}
.subckt dac8_bias VDD VSS VBN VBC

* diode tile with its cascode
{{- mos("MB", "XB", "VBN", "VSS", "VSS", devices.tile) }}
{{- mos("MBC", "VBN", "VBC", "XB", "VSS", devices.bias_cascode) }}

* cascode bias
{{- mos("MR", "VBP", "VBN", "VSS", "VSS", devices.unit) }}
{{- mos("MP1", "VBP", "VBP", "VDD", "VDD", devices.bias_pmos) }}
{{- mos("MP2", "VBC", "VBP", "VDD", "VDD", devices.bias_pmos) }}
{{- mos("MD", "VBC", "VBC", "VSS", "VSS", devices.cascode_diode) }}
.ends dac8_bias

.subckt dac8_cell VSS VBN VBC OUTP OUTN OUTP_ON OUTN_ON

* four source tiles
{%- for tile in "ABCD" %}
{{- mos("M1" ~ tile, "X", "VBN", "VSS", "VSS", devices.tile) }}
{%- endfor %}

* cascode
{{- mos("M2", "Y", "VBC", "X", "VSS", devices.cascode) }}

* switches
{{- mos("SP", "OUTP", "OUTP_ON", "Y", "VSS", devices.switch) }}
{{- mos("SN", "OUTN", "OUTN_ON", "Y", "VSS", devices.switch) }}
.ends dac8_cell
