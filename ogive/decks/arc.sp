* ogive arc: {{ cell }} {{ pin }} with {{ side or "no side inputs" }} at {{ corner }}
.lib cornerMOSlv.lib {{ section }}
.include sg13g2_stdcell.spice
.temp {{ temp }}
.option {{ options }}

vdd vdd 0 {{ vdd }}
{% for name, level in statics %}
v{{ name | lower }} {{ name | lower }} 0 {{ level }}
{% endfor %}
vin {{ pin | lower }} 0 pwl(0 0 1 0)
xdut {{ nodes }} {{ cell }}
cload {{ output | lower }} 0 1f

.control
set num_threads=1
{% for point in points %}

* point {{ loop.index0 }}: slew {{ point.slew }} load {{ point.load }}
alter @cload[capacitance] = {{ point.load }}
{% for edge in point.edges %}
* {{ pin }} {{ "rising" if edge.input_dir == "rise" else "falling" }} from its DC state at {{ edge.start_level }} V
alter @vin[pwl] = [ {{ edge.pwl }} ]
tran {{ point.step }} {{ edge.stop }}
meas tran {{ edge.tag }}_i find v({{ output | lower }}) at=0
meas tran {{ edge.tag }}_d trig v({{ pin | lower }}) val={{ input_mid }} td={{ edge.start }} {{ edge.input_dir }}=1 targ v({{ output | lower }}) val={{ edge.output_mid }} td={{ edge.start }} {{ edge.output_dir }}=1
meas tran {{ edge.tag }}_s trig v({{ output | lower }}) val={{ edge.slew_from }} td={{ edge.start }} {{ edge.output_dir }}=1 targ v({{ output | lower }}) val={{ edge.slew_to }} td={{ edge.start }} {{ edge.output_dir }}=1
meas tran {{ edge.tag }}_q integ i(vin) from={{ edge.start }} to={{ edge.end }}
{% if edge.middle %}
meas tran {{ edge.tag }}_h integ i(vin) from={{ edge.start }} to={{ edge.middle }}
{% endif %}
meas tran {{ edge.tag }}_v find v({{ output | lower }}) at={{ edge.end }}
destroy all
{% endfor %}
{% endfor %}
quit
.endc
.end
