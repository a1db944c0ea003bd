{% extends "trip.spice.j2" %}
{% block title %}* trip_dc: trip point of spad_frontend on {{ kit.name }} on the slow ramp against a DC search{% endblock %}

{% block anode %}Vramp ANODE_RAMP 0 PWL(0 0 5n 0 15n 0.08 2215n 0.3)
Vanode ANODE ANODE_RAMP DC 0{% endblock %}

{% block more %}
{% include "gate_copy.j2" %}

* the armed state, for the operating points of the search
.nodeset v(START)=0 v(xdut.start_b)={vdd} v(xdut.out_b)={vdd} v(xdut.edge)=0 v(xdut.d1)={vdd} v(xdut.d2)=0
+ v(xdut.dly_b)={vdd} v(xdut.set_b)={vdd}
{% endblock %}

{% block after %}
* DC: the anode level at which OUT reaches the skewed gate's threshold on the armed branch,
* with the ramp source at 0 V in every operating point. The search runs after the ramp, so
* that the ramp starts from the same operating point as in the trip bench.
set trip_text = "$&trip_mv"
delete all
{{ measure.input_for("gate_v", "Vgate_in", "GATE_OUT", "v(VDD_GATE) / 2", "0", "%g" | format(1.2 * kit.vdd), 24) }}
{{ measure.input_for("dc_v", "Vanode", "xdut.out", "$gate_v", "0", "0.3", 24) }}
let dc_mv = $dc_v * 1000
let trip_mv = $trip_text
let ramp_minus_dc_mv = trip_mv - dc_mv
print dc_mv ramp_minus_dc_mv
{% endblock %}
