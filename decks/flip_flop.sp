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
* Inputs, reshaped before each run. Every run gives the clock a fast edge that stores the level
* to leave before its judged edge, because a latch that starts from the operating point alone can
* sit anywhere between its rails.
{% for pin in inputs -%}
v{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}
xdut {{ ports }} {{ cell }}

* loads
{% for pin in outputs -%}
cload_{{ pin }} {{ pin }} 0 1f
{% endfor %}

* only what the measures read
.save{% for pin in inputs %} v({{ pin }}) i(v{{ pin }}){% endfor %}{% for pin in outputs %} v({{ pin }}){% endfor %}
.end
