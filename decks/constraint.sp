* ulholdcontour constraint bench {{ cell }} {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temperature }}
.option {{ options }}

.param vdd={{ vdd }} cload={{ params.cload }}
{% for name in params if name != "cload" -%}
.param {{ name }}={{ params[name] }}
{% endfor %}
* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* stimulus
{% for source in sources -%}
v{{ source.net }} {{ source.net }} 0 pwl({% for i in range(source.points) %}{{ '{' }}{{ source.net }}_t{{ i }}{{ '}' }} {{ '{' }}{{ source.net }}_v{{ i }}*vdd{{ '}' }} {% endfor %})
{% endfor %}
* device under test
x{{ cell }} {{ ports | join(" ") }} {{ cell }}
cq {{ output }} 0 {cload}
{% for node in initial %}
.ic v({{ node }})={{ '{' }}ic{{ loop.index0 }}*vdd{{ '}' }}
{%- endfor %}

.end
