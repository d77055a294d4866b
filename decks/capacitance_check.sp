* {{ purpose }} at {{ corner }}, {{ cells|length }} cells
.lib "{{ library }}" {{ process }}
.include "{{ devices }}"
{% for cell in cells -%}
.include "{{ cell.netlist }}"
{% endfor -%}
.temp {{ temperature }}
.option {{ options }}
{% for cell in cells %}
* {{ cell.cell }}, every node and source named from {{ cell.prefix }}

* supplies
{% for supply in cell.supplies -%}
v{{ cell.prefix }}{{ supply.name }} {{ cell.prefix }}{{ supply.name }} 0 {{ supply.volts }}
{% endfor %}
* inputs, reshaped before each run; no dc value, so an operating point takes the pwl at time zero
{% for pin in cell.inputs -%}
v{{ cell.prefix }}{{ pin }} {{ cell.prefix }}{{ pin }} 0 ac 0 pwl(0 0 1 0)
{% endfor %}
* three-state outputs, driven through rdrive only while their own capacitance is measured
{% for pin in cell.driven -%}
v{{ cell.prefix }}{{ pin }} {{ cell.prefix }}{{ pin }}_drive 0 ac 0 pwl(0 0 1 0)
rdrive_{{ cell.prefix }}{{ pin }} {{ cell.prefix }}{{ pin }}_drive {{ cell.prefix }}{{ pin }} {{ off_ohms }}
{% endfor -%}
x{{ cell.prefix }}dut {{ cell.ports }} {{ cell.cell }}

* loads
{% for pin in cell.outputs -%}
cload_{{ cell.prefix }}{{ pin }} {{ cell.prefix }}{{ pin }} 0 1f
{% endfor %}
* only what the measures read
.save{% for pin in cell.inputs %} v({{ cell.prefix }}{{ pin }}) i(v{{ cell.prefix }}{{ pin }}){% endfor %}{% for pin in cell.driven %} i(v{{ cell.prefix }}{{ pin }}){% endfor %}{% for pin in cell.outputs %} v({{ cell.prefix }}{{ pin }}){% endfor %}
{% endfor %}
.end
