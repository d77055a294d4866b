* {{ cell }} at {{ corner }}: {{ purpose }}
.lib "{{ library }}" {{ process }}
.include "{{ devices }}"
.include "{{ netlist }}"
.temp {{ temperature }}
.option {{ options }}

* supplies
{% for supply in supplies -%}
v{{ supply.name }} {{ supply.name }} 0 {{ supply.volts }}
{% endfor %}
* inputs, reshaped before each run
{% for pin in inputs -%}
v{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}
xdut {{ ports }} {{ cell }}

* loads
{% for pin in outputs -%}
cload_{{ pin }} {{ pin }} 0 1f
{% endfor %}
* Each three-state output has a hold: a conductance of v(hold_g) siemens from the pin to
* v(hold_rail), reshaped before each run. It is open in the combinational runs, the pull resistor
* in the disable runs, a clamp released before the edge in the enable runs, and a stiff source for
* the driver-off charge, which i(vhold_rail) carries.
{% for pin in holds -%}
vhold_rail_{{ pin }} hold_rail_{{ pin }} 0 pwl(0 0 1 0)
vhold_g_{{ pin }} hold_g_{{ pin }} 0 pwl(0 0 1 0)
bhold_{{ pin }} {{ pin }} hold_rail_{{ pin }} i = v(hold_g_{{ pin }}) * (v({{ pin }}) - v(hold_rail_{{ pin }}))
{% endfor %}
* only what the measures read
.save{% for pin in inputs %} v({{ pin }}) i(v{{ pin }}){% endfor %}{% for pin in outputs %} v({{ pin }}){% endfor %}{% for pin in holds %} i(vhold_rail_{{ pin }}){% endfor %}
.end
