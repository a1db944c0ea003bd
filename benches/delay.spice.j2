* delay: time from a {vstep} anode step to START on spad_frontend on {{ kit.name }}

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

* anode step in 20 ps at 10 ns
Vanode ANODE 0 PWL(0 0 10n 0 10.02n {vstep})

Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 spad_frontend
Cstart START 0 10f

{% include "gate_copy.j2" %}

* The latch is bistable, and without a nodeset the operating point can land on its
* metastable point, where both NAND gates conduct. START low is the state after a reset.
.nodeset v(START)=0

{% import "measure.j2" as measure -%}
.control
set num_threads=1

* threshold of the skewed gate
{{ measure.input_for("gate_v", "Vgate_in", "GATE_OUT", "v(VDD_GATE) / 2", "0", "%g" | format(1.2 * kit.vdd), 24) }}

* the record ends once START is past half supply at every corner
stop when time > 10n when v(START) > {{ "%g" | format(0.6 * kit.vdd) }}
tran 10p 30n

* from the step midpoint to START at half supply, and to OUT at the gate's threshold
let half_supply = vecmax(v(VDD)) / 2
let half_step = vecmax(v(ANODE)) / 2
{{ measure.delay("detect_time", "ANODE", "$&half_step", "rise", "START", "$&half_supply", "rise", "5n") }}
{{ measure.delay("comparator_time", "ANODE", "$&half_step", "rise", "xdut.out", "$gate_v", "rise", "5n") }}
let detect_ps = detect_time * 1e12
let comparator_ps = comparator_time * 1e12
let latch_ps = detect_ps - comparator_ps
let gate_mv = $gate_v * 1000
print detect_ps comparator_ps latch_ps gate_mv
.endc

.end
