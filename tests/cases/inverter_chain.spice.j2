* inverter_chain: three sky130 inverters driven by a pulse, measured by the delay macro
.lib {{ pdk_root }}/sky130A/libs.tech/combined/sky130.lib.spice tt

Vdd VDD 0 1.8
Vin IN 0 PWL(0 0 1n 0 1.1n 1.8 4n 1.8 4.1n 0)
{% for stage in range(3) %}
X{{ stage }}P N{{ stage + 1 }} N{{ stage }} VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X{{ stage }}N N{{ stage + 1 }} N{{ stage }} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
{% endfor %}
Vlink N0 IN 0
Cout N3 0 5f

{% import "measure.j2" as measure -%}
.control
set num_threads=1
tran 1p 8n
wrdata {{ record }} v(IN) v(N3)
{{ measure.delay("fall_delay", "IN", "0.9", "rise", target, "0.9", "fall", "0.5n") }}
{{ measure.delay("rise_delay", "IN", "0.9", "fall", target, "0.9", "rise", "3n") }}
print fall_delay rise_delay
.endc

.end
