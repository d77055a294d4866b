{% for run in runs -%}
* {{ run.name }}
{% if reset -%}
reset
{% endif -%}
{% for source in run.sources -%}
alter @v{{ source.pin }}[pwl] = [ {{ source.points }} ]
{% endfor -%}
{% for load in run.loads -%}
alter cload_{{ load.pin }} = {{ load.farads }}
{% endfor -%}
tran {{ run.print_step }} {{ run.stop }} 0 {{ run.max_step }}
{% for measure in run.measures -%}
meas tran {{ measure }}
{% endfor -%}
destroy all
{% endfor -%}
