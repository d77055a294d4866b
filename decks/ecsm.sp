* {{ cell }} at {{ corner }}: {{ purpose }}
* Two halves that share only the supplies. Reference: the cell, driven as in its table runs,
* carries the table load alone, and a unity-gain voltage-controlled source copies each output
* to a receiver. Playback: a PWL source, reshaped before each run to the waveform read back from
* the Liberty file, drives an identical receiver.
.lib "{{ library }}" {{ process }}
.include "{{ devices }}"
.include "{{ netlist }}"
{% if receiver_netlist %}.include "{{ receiver_netlist }}"
{% endif -%}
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

* table loads
{% for pin in outputs -%}
cload_{{ pin }} {{ pin }} 0 1f
{% endfor %}
* the hold of each three-state output, as in three_state.sp
{% for pin in holds -%}
vhold_rail_{{ pin }} hold_rail_{{ pin }} 0 pwl(0 0 1 0)
vhold_g_{{ pin }} hold_g_{{ pin }} 0 pwl(0 0 1 0)
bhold_{{ pin }} {{ pin }} hold_rail_{{ pin }} i = v(hold_g_{{ pin }}) * (v({{ pin }}) - v(hold_rail_{{ pin }}))
{% endfor %}
* receivers ({{ receiver }}, {{ receiver_load }} F on each output)
{% for copy in copies -%}
e_copy_{{ copy.pin }} copy_{{ copy.pin }} 0 {{ copy.pin }} 0 1
x_reference_{{ copy.pin }} {{ copy.reference_ports }} {{ receiver }}
c_reference_{{ copy.pin }} reference_{{ copy.pin }} 0 {{ receiver_load }}
vplay_{{ copy.pin }} play_{{ copy.pin }} 0 pwl(0 0 1 0)
x_playback_{{ copy.pin }} {{ copy.playback_ports }} {{ receiver }}
c_playback_{{ copy.pin }} playback_{{ copy.pin }} 0 {{ receiver_load }}
{% endfor %}
* only what the measures read
.save{% for pin in inputs %} v({{ pin }}){% endfor %}{% for pin in outputs %} v({{ pin }}){% endfor %}{% for copy in copies %} v(reference_{{ copy.pin }}) v(play_{{ copy.pin }}) v(playback_{{ copy.pin }}){% endfor %}
.end
