* ogive held: {{ cell }} {{ title }} at {{ corner }}, output held at {{ level }} V
.lib cornerMOSlv.lib {{ section }}
.include sg13g2_stdcell.spice
.temp {{ temp }}
.option {{ options }}

vdd vdd 0 {{ vdd }}
{% for name, level in statics %}
v{{ name | lower }} {{ name | lower }} 0 {{ level }}
{% endfor %}
{% for name in switching %}
v{{ name | lower }} {{ name | lower }} 0 pwl(0 0 1 0)
{% endfor %}
xdut {{ nodes }} {{ cell }}
cload {{ output | lower }} 0 1f

.control
set num_threads=1
{% for run in runs %}

* {{ run.comment }}, from the DC state of {{ v0 }}
alter @cload[capacitance] = {{ run.load }}
{% for source in run.sources %}
alter @v{{ source.pin | lower }}[pwl] = [ {{ source.pwl }} ]
{% endfor %}
tran {{ run.step }} {{ run.stop }}
meas tran {{ run.tag }}_i find v({{ output | lower }}) at=0
{% for source in run.sources %}
meas tran {{ run.tag }}_t{{ source.pin | lower }} when v({{ source.pin | lower }})={{ input_mid }} {{ source.direction }}=1
{% endfor %}
meas tran {{ run.tag }}_x max v({{ output | lower }}) from=0 to={{ run.end }}
meas tran {{ run.tag }}_n min v({{ output | lower }}) from=0 to={{ run.end }}
meas tran {{ run.tag }}_v find v({{ output | lower }}) at={{ run.end }}
destroy all
{% endfor %}
quit
.endc
.end
