* ogive chain: {{ chain }} at {{ corner }}, input slew {{ slew }}
.lib cornerMOSlv.lib {{ section }}
.include sg13g2_stdcell.spice
.temp {{ temp }}
.option {{ options }}

vdd vdd 0 {{ vdd }}
vin {{ input }} 0 pwl(0 0 1 0)
{% for instance in instances %}
{{ instance }}
{% endfor %}
{% for node, value in capacitors %}
c{{ node }} {{ node }} 0 {{ value }}
{% endfor %}

.control
set num_threads=1
{% for edge in edges %}

* {{ input }} {{ "rising" if edge.input_dir == "rise" else "falling" }} from its DC state at {{ edge.start_level }} V
alter @vin[pwl] = [ {{ edge.pwl }} ]
tran {{ step }} {{ edge.stop }}
{% for node in edge.nodes %}
meas tran {{ edge.tag }}_i{{ loop.index0 }} find v({{ node.name }}) at=0
meas tran {{ edge.tag }}_d{{ loop.index0 }} trig v({{ input }}) val={{ input_mid }} td={{ edge.start }} {{ edge.input_dir }}=1 targ v({{ node.name }}) val={{ node.mid }} td={{ edge.start }} {{ node.dir }}=1
meas tran {{ edge.tag }}_s{{ loop.index0 }} trig v({{ node.name }}) val={{ node.slew_from }} td={{ edge.start }} {{ node.dir }}=1 targ v({{ node.name }}) val={{ node.slew_to }} td={{ edge.start }} {{ node.dir }}=1
meas tran {{ edge.tag }}_v{{ loop.index0 }} find v({{ node.name }}) at={{ edge.end }}
{% endfor %}
destroy all
{% endfor %}
quit
.endc
.end
