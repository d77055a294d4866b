* {{ path }} at {{ corner }}: transistor-level path, with the dose formulas evaluated by ngspice
.lib "{{ library }}" {{ process }}
.include "{{ devices }}"
{% for netlist in netlists -%}
.include "{{ netlist }}"
{% endfor -%}
.temp {{ temperature }}
.option {{ options }}

* raw trap densities (cm^-2), oxide thicknesses (nm) and alpha (cm^2) of every device type
{% for line in parameters -%}
{{ line }}
{% endfor %}
* dV = -(q / C_ox) dN_ot with C_ox = eps_ox / t_ox, and mu / mu0 = 1 / (1 + alpha dN_it)
.param q = 1.602176634e-19 eps_0 = 8.8541878128e-12 eps_ox = {3.9 * eps_0}
{% for type in types -%}
.param dv_{{ type.name }} = {-q * dn_ot_{{ type.name }} * 1e4 * tox_{{ type.name }} * 1e-9 / eps_ox}
.param mu_{{ type.name }} = {1 / (1 + alpha_{{ type.name }} * dn_it_{{ type.name }})}
{% if type.sidewall -%}
.param dvsw_{{ type.name }} = {-q * dn_sw_{{ type.name }} * 1e4 * tox_sw_{{ type.name }} * 1e-9 / eps_ox}
{% endif -%}
{% endfor %}
* supplies
vVPWR VPWR 0 {{ vdd }}
vVPB VPB 0 {{ vdd }}
vVGND VGND 0 0
vVNB VNB 0 0

* start and side inputs, reshaped before each run
{% for port in inputs -%}
v{{ port }} {{ port }} 0 pwl(0 0 1 0)
{% endfor %}
* stages
{% for instance in instances -%}
x{{ instance.name }} {{ instance.nodes }} {{ instance.cell }}
{% endfor %}
* wires, read back from {{ spef }}
{% for element in wires -%}
{{ element }}
{% endfor %}
{% if end -%}
* end load
cload_{{ end }} {{ end }} 0 1f
{% endif -%}

.save {{ saves }}
.end
