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
* inputs, reshaped before each run; no dc value, so an operating point takes the pwl at time zero
{% for pin in inputs -%}
v{{ pin }} {{ pin }} 0 ac 0 pwl(0 0 1 0)
{% endfor %}
* three-state outputs, driven through rdrive only while their own capacitance is measured
{% for pin in driven -%}
v{{ pin }} {{ pin }}_drive 0 ac 0 pwl(0 0 1 0)
rdrive_{{ pin }} {{ pin }}_drive {{ pin }} {{ off_ohms }}
{% endfor %}
xdut {{ ports }} {{ cell }}

* loads
{% for pin in outputs -%}
cload_{{ pin }} {{ pin }} 0 1f
{% endfor %}

* only what the measures read
.save{% for pin in inputs %} v({{ pin }}) i(v{{ pin }}){% endfor %}{% for pin in driven %} i(v{{ pin }}){% endfor %}{% for pin in outputs %} v({{ pin }}){% endfor %}
.end
