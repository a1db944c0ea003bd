{% block title %}* trip: anode level at which spad_frontend on {{ kit.name }} sets START on a slow ramp{% endblock %}

* bias generator on its own supply
Vbias VDD_BIAS 0 {vdd}
{{ dev("MASTER", "VBP", "VBP", "VDD_BIAS", "VDD_BIAS", size="MBIAS") }}
Iref VBP 0 10u

* supply and controls: a reset with CLK low from 1 ns to 3 ns
Vdd VDD 0 {vdd}
Vblank BLANK 0 0
Vclk CLK 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
Vref VREF 0 {vref}
Vq VQ 0 {{ "%.2f" | format(0.6 * kit.vdd) }}

* anode: to 80 mV in 10 ns, then 0.1 mV/ns up to 0.3 V, slowly enough that START rises within
* 2 mV of the DC trip point (the trip_dc bench measures the difference)
{% block anode %}Vanode ANODE 0 PWL(0 0 5n 0 15n 0.08 2215n 0.3){% endblock %}

Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 spad_frontend
Cstart START 0 10f
{% block more %}{% endblock %}
* The latch is bistable, and without a nodeset the operating point can land on its
* metastable point, where both NAND gates conduct. START low is the state after a reset.
.nodeset v(START)=0

* KLU takes 8.6 s of CPU for this deck on the extracted netlist at tt where the default solver
* takes 20.7 s, for the same trip point. It is used here only, because the recharge deck stops
* under it with "Timestep too small".
.options klu
{% block step_options %}
* The step may grow to 1 ns on the slow ramp, where the anode moves 0.1 mV in it. The
* truncation-error tolerance is cut from 7 to 1 so that the edges around the trip still get
* short steps: with the default tolerance a 1 ns step passed over a 0.5 ns SET_B pulse, and
* START never rose.
.options trtol=1
{% endblock %}

{% import "measure.j2" as measure -%}
.control
set num_threads=1
{% block before %}{% endblock %}
* The record ends once START is past half supply at every corner, or once the pulse is
* over without setting START: DLY_B low, SET_B high again and the latch settled low, since
* nothing can set START after that on this ramp. A run that stopped earlier, when DLY_B fell,
* lost START in mismatch samples whose latch was still rising.
stop when time > 5n when v(START) > {{ "%g" | format(0.6 * kit.vdd) }}
stop when time > 15n when v(xdut.dly_b) < {{ "%g" | format(0.1 * kit.vdd) }} when v(xdut.set_b) > {{ "%g" | format(0.8 * kit.vdd) }} when v(START) < {{ "%g" | format(0.1 * kit.vdd) }}
{% block tran %}tran 0.1n 2215n 0 1n{% endblock %}

let half_supply = vecmax(v(VDD)) / 2
{{ measure.value_at("trip_v", "v(ANODE)", "START", "$&half_supply", "rise", "5n") }}
let trip_mv = trip_v * 1000
print trip_mv
{% block after %}{% endblock %}.endc

.end
