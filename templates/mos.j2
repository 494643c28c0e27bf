{%- macro mos(name, d, g, s, b, device) %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ device.model }} w={{ "%.2f" | format(device.w_um) }}u l={{ "%.2f" | format(device.l_um) }}u ng={{ device.ng }}
{%- endmacro %}
