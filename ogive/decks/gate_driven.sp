* ogive gate-driven input: {{ cell }} {{ pin }} with {{ side }} at {{ corner }}, driven by {{ driver }}
.lib cornerMOSlv.lib {{ section }}
.include sg13g2_stdcell.spice
.temp {{ temp }}
.option {{ options }}

vdd vdd 0 {{ vdd }}
vss vss 0 0
{% for name, level in statics %}
v{{ name | lower }} {{ name | lower }} 0 {{ level }}
{% endfor %}
vsource chain0 0 pwl(0 0 1 0)

* chain of {{ chain | length }} stages, each loaded by the next and {{ fanout - 1 }} more
{% for stage in chain %}
{{ stage.name }} {{ stage.nodes }} {{ stage.cell }}
{% for load in stage.fanout %}
{{ load.name }} {{ load.nodes }} {{ load.cell }}
{% endfor %}
{% endfor %}
xdriver {{ driver_nodes }} {{ driver }}
cextra {{ pin | lower }} 0 {{ extra }}
xdut {{ nodes }} {{ cell }}
cload {{ output | lower }} 0 {{ load }}

.control
set num_threads=1
{% for edge in edges %}

* source {{ edge.source_dir }} from its DC state
alter @vsource[pwl] = [ {{ edge.source }} ]
tran {{ step }} {{ stop }}
meas tran {{ edge.tag }}_i find v({{ output | lower }}) at=0
meas tran {{ edge.tag }}_slew trig v({{ pin | lower }}) val={{ edge.input_from }} td={{ edge.start }} {{ edge.input_dir }}=1 targ v({{ pin | lower }}) val={{ edge.input_to }} td={{ edge.start }} {{ edge.input_dir }}=1
meas tran {{ edge.tag }}_d trig v({{ pin | lower }}) val={{ edge.input_mid }} td={{ edge.start }} {{ edge.input_dir }}=1 targ v({{ output | lower }}) val={{ edge.output_mid }} td={{ edge.start }} {{ edge.output_dir }}=1
meas tran {{ edge.tag }}_s trig v({{ output | lower }}) val={{ edge.output_from }} td={{ edge.start }} {{ edge.output_dir }}=1 targ v({{ output | lower }}) val={{ edge.output_to }} td={{ edge.start }} {{ edge.output_dir }}=1
meas tran {{ edge.tag }}_v find v({{ output | lower }}) at={{ edge.end }}
destroy all
{% endfor %}
quit
.endc
.end
