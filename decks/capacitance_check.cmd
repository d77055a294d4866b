{% for step in steps -%}
* {{ step.name }}
{% for source in step.sources -%}
alter @v{{ source.pin }}[pwl] = [ {{ source.points }} ]
{% endfor -%}
{% for load in step.loads -%}
alter cload_{{ load.pin }} = {{ load.farads }}
{% endfor -%}
{% for drive in step.drives -%}
alter rdrive_{{ drive.pin }} = {{ drive.ohms }}
{% endfor -%}
{% if step.sweep -%}
alter @v{{ step.sweep.pin }}[acmag] = 1
{% for bias in step.sweep.points -%}
alter @v{{ step.sweep.pin }}[pwl] = [ 0e0 {{ bias.volts }} 1e0 {{ bias.volts }} ]
ac lin 1 {{ frequency }} {{ frequency }}
let {{ bias.name }} = -imag(i(v{{ step.sweep.pin }})) / (2 * pi * {{ frequency }})
print {{ bias.name }}
destroy all
{% endfor -%}
alter @v{{ step.sweep.pin }}[acmag] = 0
{% else -%}
tran {{ step.print_step }} {{ step.stop }} 0 {{ step.max_step }}
{% for measure in step.measures -%}
meas tran {{ measure }}
{% endfor -%}
destroy all
{% endif -%}
{% endfor -%}
