* ogive library waveform: sg13g2_inv_1 into a fanout of four at {{ corner }}
.lib cornerMOSlv.lib {{ section }}
.include sg13g2_stdcell.spice
.temp {{ temp }}
.option {{ options }}

vdd vdd 0 {{ vdd }}
vin in 0 pwl(0 0 {{ ramp_start }} 0 {{ ramp_end }} {{ vdd }})

* five stages, each loaded by the next and three more sg13g2_inv_1
{% for stage in range(1, 6) %}
x{{ stage }} n{{ stage }} {{ "in" if stage == 1 else "n" ~ (stage - 1) }} vdd 0 sg13g2_inv_1
{% if stage > 1 %}
{% for extra in range(3) %}
xload{{ stage }}_{{ extra }} load{{ stage }}_{{ extra }} n{{ stage - 1 }} vdd 0 sg13g2_inv_1
{% endfor %}
{% endif %}
{% endfor %}

.control
set num_threads=1

* input rising from its low DC state, so the probe falls
tran {{ step }} {{ stop }}
{% for level in levels %}
meas tran f{{ loop.index0 }} when v({{ probe }})={{ "%.6g" % ((1 - level) * vdd) }} fall=1
{% endfor %}
destroy all

* input falling from its high DC state, so the probe rises
alter @vin[pwl] = [ 0 {{ vdd }} {{ ramp_start }} {{ vdd }} {{ ramp_end }} 0 ]
tran {{ step }} {{ stop }}
{% for level in levels %}
meas tran r{{ loop.index0 }} when v({{ probe }})={{ "%.6g" % (level * vdd) }} rise=1
{% endfor %}
quit
.endc
.end
