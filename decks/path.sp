* ulholdcontour timed path to {{ endpoint }} ({{ kind }}) {{ corner }}
.lib "{{ models }}" {{ section }}
{% for netlist in netlists -%}
.include "{{ netlist }}"
{% endfor -%}
.temp {{ temperature }}
.option reltol=1e-6 trtol=1

* supplies
vpwr vpwr 0 {{ vdd }}

* clock source and the launch flop's data
vclock {{ clock_node }} 0 pwl({{ clock }})
vlaunch_d launch_d 0 pwl({{ launch_data }})

* side inputs and fanout states
{% for source in sources -%}
{{ source }}
{% endfor %}
* cells of the path and their fanout
{% for cell in cells -%}
{{ cell }}
{% endfor %}
.control
set ngbehavior=hsa
set num_threads=1
tran 1p {{ '%.6g' % stop }} 0 20p
{% for measure in measures -%}
meas tran {{ measure.name }} when v({{ measure.node }})={{ '%.6g' % threshold }} {{ measure.edge }}=1 td={{ '%.6g' % measure.after }}
echo "result {{ measure.name }} $&{{ measure.name }}"
{% endfor -%}
.endc
.end
