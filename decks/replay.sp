* ulholdcontour replay {{ cell }} {{ corner }} {{ title }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temperature }}
.option reltol=1e-6 trtol=1

.param vdd={{ vdd }} cload={{ cload }}
{% for name, value in first.items() -%}
.param {{ name }}={{ value }}
{% endfor -%}
{% for node in initial -%}
.param ic_{{ loop.index0 }}=0.5
{% endfor %}
* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* stimulus
{% for source in sources -%}
v{{ source.net }} {{ source.net }} 0 pwl({% for i in range(source.points) %} {t_{{ source.net }}_{{ i }}} {v_{{ source.net }}_{{ i }}*vdd}{% endfor %} )
{% endfor %}
* device under test
x{{ cell }} {{ ports | join(" ") }} {{ cell }}
cq {{ output }} 0 {cload}

* start of the state runs: each inner node where the reference left it at `ready`
{% for node in initial -%}
.ic v({{ node }})={ic_{{ loop.index0 }}*vdd}
{% endfor %}
.control
set num_threads=1
set wr_vecnames
set numdgt=15
{% for run in runs %}
* {{ run.name }}: setup {{ run.setup_text }}, hold {{ run.hold_text }}
destroy all
{% for name, value in run.params.items() -%}
alterparam {{ name }}={{ value }}
{% endfor -%}
{% if run.role == "reference" and initial -%}
* the cycle starts from the DC solution, which .ic then holds
{% for node in initial -%}
alterparam ic_{{ loop.index0 }}=0.5
{% endfor -%}
reset
op
{% for node in initial -%}
let value = v({{ node }})/{{ vdd }}
set start_{{ loop.index0 }} = "$&value"
alterparam ic_{{ loop.index0 }}=$start_{{ loop.index0 }}
{% endfor -%}
destroy all
{% elif run.mode == "state" -%}
{% for node in initial -%}
alterparam ic_{{ loop.index0 }}=$ready_{{ loop.index0 }}
{% endfor -%}
{% endif -%}
reset
{% if run.stop is none -%}
let stop = {{ run.base }} + ${{ run.entry_window }}
set stop_run = "$&stop"
{% else -%}
set stop_run = "{{ run.stop }}"
{% endif -%}
tran 1p $stop_run 0 {{ max_step }}
wrdata {{ run.name }}.txt v({{ output }})
{% if run.role == "reference" and initial -%}
{% for node in initial -%}
meas tran node_{{ loop.index0 }} find v({{ node }}) at={{ run.ready }}
let value = node_{{ loop.index0 }}/{{ vdd }}
set ready_{{ loop.index0 }} = "$&value"
{% endfor -%}
{% endif -%}
echo "replay-run {{ run.name }} $stop_run"
{% if run.measure -%}
meas tran crossing when v({{ output }})={{ run.measure.level }} {{ run.measure.direction }}=last
let window = 4*(crossing - {{ run.measure.origin }})
if window < {{ least_window }}
  let window = {{ least_window }}
end
set {{ run.entry_window }} = "$&window"
{% elif run.role == "reference" -%}
set {{ run.entry_window }} = "{{ least_window }}"
{% endif -%}
{% endfor %}
echo "replay-done"
.endc

.end
