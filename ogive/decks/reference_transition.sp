* ogive reference: {{ copies }} copies of {{ cell }} {{ transition }} at zero skew, output {{ output_dir }}, at {{ corner }}, slew {{ slew_ps }} ps, load {{ load_ff }} fF, seed {{ seed }}
.lib cornerMOSlv.lib {{ section }}
.include sg13g2_stdcell.spice
.temp {{ temp }}
.option {{ options }} seed={{ seed }}

{{ wrapper }}

vdd vdd 0 {{ vdd }}
{% for name, level in statics %}
v{{ name | lower }} {{ name | lower }} 0 {{ level }}
{% endfor %}
{% for source in sources %}
v{{ source.node }} {{ source.node }} 0 pwl({{ source.pwl }})
{% endfor %}

* every copy draws its own mismatch when the deck is parsed
{% for copy in range(copies) %}
xc{{ copy }} {{ nodes | replace("@", copy | string) }} {{ wrapped }}
cl{{ copy }} out{{ copy }} 0 {{ load }}
{% endfor %}

.control
set num_threads=1
save {{ trigger }}{% for copy in range(copies) %} out{{ copy }}{% endfor %}

tran {{ step }} {{ stop }}
{% for copy in range(copies) %}
meas tran c{{ copy }}_i find v(out{{ copy }}) at=0
meas tran c{{ copy }}_d trig v({{ trigger }}) val={{ input_mid }} td={{ start }} {{ trigger_dir }}=1 targ v(out{{ copy }}) val={{ output_mid }} td={{ start }} {{ output_dir }}=LAST
meas tran c{{ copy }}_s trig v(out{{ copy }}) val={{ slew_from }} td={{ start }} {{ output_dir }}=LAST targ v(out{{ copy }}) val={{ slew_to }} td={{ start }} {{ output_dir }}=LAST
meas tran c{{ copy }}_v find v(out{{ copy }}) at={{ end }}
{% endfor %}
quit
.endc
.end
