* ogive sample: {{ cell }} {{ die }} at slew {{ slew }} load {{ load }} at {{ corner }}
.lib cornerMOSlv.lib {{ section }}
.include sg13g2_stdcell.spice
.temp {{ temp }}
.option {{ options }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}

{% for line in extra %}
{{ line }}
{% endfor %}
{{ wrapper }}
vdd vdd 0 {{ vdd }}
{% for name in inputs %}
v{{ name | lower }} {{ name | lower }} 0 pwl(0 0 1 0)
{% endfor %}
xdut {{ nodes }} {{ instance }}
cload {{ output | lower }} 0 {{ load }}

.control
set num_threads=1
{% for line in draws %}
{{ line }}
{% endfor %}
{% for edge in edges %}

* {{ edge.comment }}, from the DC state of {{ edge.v0 }}
{% for source in edge.sources %}
alter @v{{ source.pin | lower }}[pwl] = [ {{ source.pwl }} ]
{% endfor %}
{% for line in edge.before %}
{{ line }}
{% endfor %}
tran {{ edge.step }} {{ edge.stop }}
meas tran {{ edge.tag }}_i find v({{ output | lower }}) at=0
{% for source in edge.sources if source.direction %}
meas tran {{ edge.tag }}_t{{ source.pin | lower }} when v({{ source.pin | lower }})={{ input_mid }} {{ source.direction }}=1
{% endfor %}
meas tran {{ edge.tag }}_a when v({{ output | lower }})={{ edge.output_mid }} {{ edge.output_dir }}=LAST
meas tran {{ edge.tag }}_s trig v({{ output | lower }}) val={{ edge.slew_from }} {{ edge.output_dir }}=LAST targ v({{ output | lower }}) val={{ edge.slew_to }} {{ edge.output_dir }}=LAST
meas tran {{ edge.tag }}_v find v({{ output | lower }}) at={{ edge.end }}
{% for line in edge.after %}
{{ line }}
{% endfor %}
destroy all
{% endfor %}
quit
.endc
.end
