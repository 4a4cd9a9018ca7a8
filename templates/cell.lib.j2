  cell ("{{ name }}") {
    area : {{ area }};
{% for item in left_out %}
    /* left out: {{ item }} */
{% endfor %}
{% if storage %}
    {{ storage.kind }} ("{{ storage.variables | join('", "') }}") {
{% for key, value in storage.attributes.items() %}
      {{ key }} : "{{ value }}";
{% endfor %}
    }
{% endif %}
{% for pg_pin in pg_pins %}
    pg_pin ("{{ pg_pin.name }}") {
      pg_type : {{ pg_pin.pg_type }};
      voltage_name : {{ pg_pin.voltage_name }};
    }
{% endfor %}
{% for pin in pins %}
    pin ("{{ pin.name }}") {
      direction : {{ pin.direction }};
{% if pin.clock %}
      clock : true;
{% endif %}
{% if pin.function %}
      function : "{{ pin.function }}";
{% endif %}
{% if pin.capacitance %}
      capacitance : {{ pin.capacitance.mean }};
      rise_capacitance : {{ pin.capacitance.rise }};
      fall_capacitance : {{ pin.capacitance.fall }};
{% endif %}
{% if pin.max_capacitance %}
      max_capacitance : {{ pin.max_capacitance }};
{% endif %}
{% if pin.related_power_pin %}
      related_power_pin : "{{ pin.related_power_pin }}";
{% endif %}
{% if pin.related_ground_pin %}
      related_ground_pin : "{{ pin.related_ground_pin }}";
{% endif %}
{% for timing in pin.timings %}
      timing () {
        related_pin : "{{ timing.related_pin }}";
        timing_type : {{ timing.timing_type }};
{% if timing.timing_sense %}
        timing_sense : {{ timing.timing_sense }};
{% endif %}
{% if timing.when %}
        when : "{{ timing.when }}";
{% endif %}
{% for table in timing.tables %}
        {{ table.name }} ("{{ table.template }}") {
          index_1 ("{{ table.index_1 }}");
          index_2 ("{{ table.index_2 }}");
          values ({{ table.rows }});
        }
{% endfor %}
      }
{% endfor %}
    }
{% endfor %}
  }
