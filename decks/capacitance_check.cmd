{% for step in steps -%}
* {{ step.name }}
{% for source in step.sources -%}
alter @v{{ prefix }}{{ source.pin }}[pwl] = [ {{ source.points }} ]
{% endfor -%}
{% for load in step.loads -%}
alter cload_{{ prefix }}{{ load.pin }} = {{ load.farads }}
{% endfor -%}
{% for drive in step.drives -%}
alter rdrive_{{ prefix }}{{ drive.pin }} = {{ drive.ohms }}
{% endfor -%}
{% if step.sweep -%}
alter @v{{ prefix }}{{ step.sweep.pin }}[acmag] = 1
{% for bias in step.sweep.points -%}
alter @v{{ prefix }}{{ step.sweep.pin }}[pwl] = [ 0e0 {{ bias.volts }} 1e0 {{ bias.volts }} ]
ac lin 1 {{ frequency }} {{ frequency }}
let {{ bias.name }} = -imag(i(v{{ prefix }}{{ step.sweep.pin }})) / (2 * pi * {{ frequency }})
print {{ bias.name }}
destroy all
{% endfor -%}
alter @v{{ prefix }}{{ step.sweep.pin }}[acmag] = 0
{% else -%}
tran {{ step.print_step }} {{ step.stop }} 0 {{ step.max_step }}
{% for measure in step.measures -%}
meas tran {{ measure }}
{% endfor -%}
destroy all
{% endif -%}
{% endfor -%}
* {{ cell }} back at rest, because its last ramp would otherwise play again in the next cell's runs
{% for pin in rest -%}
alter @v{{ prefix }}{{ pin }}[pwl] = [ 0e0 0e0 1e0 0e0 ]
{% endfor -%}
{% for pin in driven -%}
alter rdrive_{{ prefix }}{{ pin }} = {{ off_ohms }}
{% endfor -%}
