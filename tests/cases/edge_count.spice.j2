* edge_count: rising edges of a PWL waveform, counted by the bench macro up to 90 ns

Vdd VDD 0 1.8
Vsig SIG 0 PWL({{ wave }})
Rsig SIG 0 1k

{% import "edges.j2" as edges -%}
.control
set num_threads=1
tran 0.1n {{ tstop }}
{{ edges.count_edges("edges", node, supply, start, "90n") }}
print edges
.endc

.end
