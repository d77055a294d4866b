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

* The hold ties a disabled output to the level of its rail node through v(hold) siemens, so a run
* can start it at either rail; hold falls to zero before the input moves and the output floats.
{% for pin in outputs -%}
cload_{{ pin }} {{ pin }} 0 1f
vhold_{{ pin }} hold_{{ pin }} 0 pwl(0 0 1 0)
vrail_{{ pin }} rail_{{ pin }} 0 pwl(0 0 1 0)
bhold_{{ pin }} {{ pin }} 0 i=v(hold_{{ pin }})*(v({{ pin }})-v(rail_{{ pin }}))
{% endfor %}
.save{% for pin in inputs %} v({{ pin }}){% endfor %}{% for pin in outputs %} v({{ pin }}){% endfor %}
.end
