/* {{ generated }} */
library ({{ library }}) {
  comment : "ogive characterisation of {{ kit }} cells at {{ corner }}, from ngspice";
  delay_model : {{ attributes.delay_model }};
  time_unit : "{{ attributes.time_unit }}";
  voltage_unit : "{{ attributes.voltage_unit }}";
  current_unit : "{{ attributes.current_unit }}";
  pulling_resistance_unit : "{{ attributes.pulling_resistance_unit }}";
  leakage_power_unit : "{{ attributes.leakage_power_unit }}";
  capacitive_load_unit ({{ cap_unit }});
{% for name in thresholds %}
  {{ name }} : {{ attributes[name] }};
{% endfor %}
  slew_derate_from_library : {{ attributes.slew_derate_from_library }};
  nom_process : {{ attributes.nom_process }};
  nom_temperature : {{ attributes.nom_temperature }};
  nom_voltage : {{ attributes.nom_voltage }};
  operating_conditions ({{ operating.name }}) {
    process : {{ "%g" % operating.process }};
    temperature : {{ "%g" % operating.temperature }};
    voltage : {{ "%g" % operating.voltage }};
  }
  default_operating_conditions : {{ operating.name }};
{% for cell in cells %}
  lu_table_template ({{ cell.template }}) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{{ cell.slews }}");
    index_2 ("{{ cell.loads }}");
  }
{% endfor %}
{% for cell in cells %}

  cell ({{ cell.name }}) {
    area : {{ cell.area }};
{% for pin in cell.inputs %}
    pin ({{ pin.name }}) {
      direction : input;
      capacitance : {{ pin.capacitance }};
      rise_capacitance : {{ pin.rise_capacitance }};
      fall_capacitance : {{ pin.fall_capacitance }};
      max_transition : {{ cell.max_transition }};
    }
{% endfor %}
    pin ({{ cell.output }}) {
      direction : output;
      function : "{{ cell.function }}";
      max_capacitance : {{ cell.max_capacitance }};
{% for arc in cell.arcs %}
      timing () {
        related_pin : "{{ arc.pin }}";
        timing_sense : {{ arc.sense }};
        timing_type : combinational;
{% if arc.when %}
        when : "{{ arc.when }}";
        sdf_cond : "{{ arc.sdf_cond }}";
{% endif %}
{% for table in arc.tables %}
        {{ table.name }} ({{ cell.template }}) {
{% if table.sigma_type %}
          sigma_type : {{ table.sigma_type }};
{% endif %}
          index_1 ("{{ cell.slews }}");
          index_2 ("{{ cell.loads }}");
          values ( \
{% for row in table.rows %}
            "{{ row }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
          );
        }
{% endfor %}
      }
{% endfor %}
    }
  }
{% endfor %}
}
