* measure_edges: crossings and delays between two sources with known edges
Va A 0 PWL({{ a }})
Vb B 0 PWL({{ b }})
Rload B 0 1k

{% import "measure.j2" as measure -%}
.control
set num_threads=1
tran 10p {{ tstop }}
{% if value %}
{{ measure.value_at("level", "v(B)", "A", value.level, value.sense, value.start) }}
print level
{% endif %}
{% if delay %}
{{ measure.delay("gap", "A", delay.trigger_level, delay.trigger_sense, "B", delay.target_level, delay.target_sense, delay.start) }}
print gap
{% endif %}
.endc

.end
