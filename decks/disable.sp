* {{ cell }} at {{ corner }}: three_state_disable second run of {{ output }}
.lib "{{ library }}" {{ process }}
.include "{{ devices }}"
.include "{{ netlist }}"
.temp {{ temperature }}
.option method=gear reltol=1e-4 klu

* supplies
{% for supply in supplies -%}
v{{ supply.name }} {{ supply.name }} 0 {{ supply.volts }}
{% endfor %}
* inputs and rails, reshaped before each run
v{{ data }} {{ data }} 0 pwl(0 0 1 0)
v{{ enable }} {{ enable }} 0 pwl(0 0 1 0)
vdriven driven 0 {{ driven }}
vrail rail 0 pwl(0 0 1 0)
vshift shift 0 pwl(0 0 1 0)

* the output against the pull resistor and the deck load, as the table defines it
xpull {{ pull_ports }} {{ cell }}
rpull pull rail {{ pull_ohms }}
cload_{{ output }} pull 0 1f

* the driven level, with the enable held where it drives
xlevel {{ level_ports }} {{ cell }}
rlevel level rail {{ pull_ohms }}

* The output is held at the driven level plus v(shift), beside its own pull resistor. vsense
* carries the driver's current less the resistor's, so it changes sign at the instant the driver
* alone can no longer hold the output at the moved level.
xclamp {{ clamp_ports }} {{ cell }}
rclamp clamp rail {{ pull_ohms }}
eheld held shift level 0 1
vsense held clamp 0

bmove move 0 v = v(pull) - v(level)

.save v({{ enable }}) v(move) v(level) i(vsense)
.end
