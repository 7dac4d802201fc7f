* ogive design: {{ design }} at {{ corner }}, {{ launch }} {{ "rising" if edge == "rise" else "falling" }}, input slew {{ slew }}
.lib cornerMOSlv.lib {{ section }}
.include sg13g2_stdcell.spice
.temp {{ temp }}
.option {{ options }}

vdd vdd 0 {{ vdd }}

* launch from its DC state at {{ start_level }} V
v{{ launch_node }} {{ launch_node }} 0 pwl({{ pwl }})

* held sources
{% for node, level in held %}
v{{ node }} {{ node }} 0 {{ level }}
{% endfor %}

* gates
{% for line in gates %}
{{ line }}
{% endfor %}

* capture flip-flops, clock low
{% for line in captures %}
{{ line }}
{% endfor %}
{% if capacitors %}

* readers of the load gates
{% for node, farads in capacitors %}
c{{ node }} {{ node }} 0 {{ farads }}
{% endfor %}
{% endif %}

.control
set num_threads=1
save v({{ launch_node }})
{% for node in nodes %}
save v({{ node.name }})
{% endfor %}
tran {{ step }} {{ stop }}
{% for node in nodes %}
meas tran start_{{ node.name }} find v({{ node.name }}) at=0
meas tran delay_{{ node.name }} trig v({{ launch_node }}) val={{ input_mid }} td={{ start }} {{ edge }}=1 targ v({{ node.name }}) val={{ node.mid }} td={{ start }} {{ node.dir }}=LAST
meas tran slew_{{ node.name }} trig v({{ node.name }}) val={{ node.slew_from }} td={{ start }} {{ node.dir }}=LAST targ v({{ node.name }}) val={{ node.slew_to }} td={{ start }} {{ node.dir }}=LAST
meas tran end_{{ node.name }} find v({{ node.name }}) at={{ end }}
{% endfor %}
quit
.endc
.end
