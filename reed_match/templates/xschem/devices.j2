{#- instances with a label on every pin, so no wire has to meet a pin -#}
{% macro mos(symbol, name, x, y, d, g, s, b, device) -%}
C {sky130_fd_pr/{{ symbol }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
L={{ device.l_um }}
W={{ "%g" % (device.finger_w_um * device.fingers) }}
nf={{ device.fingers }}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={{ symbol }}
spiceprefix=X
}
{%- set top, bottom = (d, s) if symbol.startswith("nfet") else (s, d) %}
C {lab_pin.sym} {{ x + 20 }} {{ y - 30 }} 2 0 {name=l{{ name }}t sig_type=std_logic lab={{ top }}}
C {lab_pin.sym} {{ x - 20 }} {{ y }} 0 0 {name=l{{ name }}g sig_type=std_logic lab={{ g }}}
C {lab_pin.sym} {{ x + 20 }} {{ y + 30 }} 2 0 {name=l{{ name }}b sig_type=std_logic lab={{ bottom }}}
C {lab_pin.sym} {{ x + 20 }} {{ y }} 2 0 {name=l{{ name }}k sig_type=std_logic lab={{ b }}}
{%- endmacro %}

{% macro resistor(name, x, y, plus, minus, body, device) -%}
{%- set symbol = device.model | replace("sky130_fd_pr__", "") %}
C {sky130_fd_pr/{{ symbol }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
L={{ device.l_um }}
model={{ symbol }}
spiceprefix=X
mult=1}
C {lab_pin.sym} {{ x }} {{ y - 30 }} 0 0 {name=l{{ name }}p sig_type=std_logic lab={{ plus }}}
C {lab_pin.sym} {{ x }} {{ y + 30 }} 0 0 {name=l{{ name }}m sig_type=std_logic lab={{ minus }}}
C {lab_pin.sym} {{ x - 20 }} {{ y }} 0 0 {name=l{{ name }}b sig_type=std_logic lab={{ body }}}
{%- endmacro %}

{% macro pins(names, x, y) -%}
{% for name in names -%}
C {iopin.sym} {{ x }} {{ y + 30 * loop.index0 }} 0 0 {name=p{{ loop.index }} lab={{ name }}}
{% endfor -%}
{%- endmacro %}

{% macro mim(name, x, y, top, bottom, device) -%}
C {sky130_fd_pr/cap_mim_m3_1.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
model=cap_mim_m3_1
W={{ device.w_um }}
L={{ device.l_um }}
MF={{ device.multiplier|default(1) }}
spiceprefix=X}
C {lab_pin.sym} {{ x }} {{ y - 30 }} 0 0 {name=l{{ name }}t sig_type=std_logic lab={{ top }}}
C {lab_pin.sym} {{ x }} {{ y + 30 }} 0 0 {name=l{{ name }}m sig_type=std_logic lab={{ bottom }}}
{%- endmacro %}

{% macro instance(cell) -%}
C {{ "{" }}{{ cell.symbol }}{{ "}" }} {{ cell.x }} {{ cell.y }} 0 0 {name={{ cell.name }}}
{% for pin in cell.pins -%}
C {lab_pin.sym} {{ cell.x + pin.x }} {{ cell.y + pin.y }} {{ 0 if pin.x < 0 else 2 }} 0 {name=l{{ cell.name }}{{ loop.index }} sig_type=std_logic lab={{ pin.net }}}
{% endfor -%}
{%- endmacro %}
