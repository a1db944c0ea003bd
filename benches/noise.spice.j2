* noise: input-referred noise of spad_frontend on {{ kit.name }} at its trip point

* bias generator on its own supply
Vbias VDD_BIAS 0 {vdd}
{{ dev("MASTER", "VBP", "VBP", "VDD_BIAS", "VDD_BIAS", size="MBIAS") }}
Iref VBP 0 10u

* armed
Vdd VDD 0 {vdd}
Vblank BLANK 0 0
Vclk CLK 0 {vdd}
Vref VREF 0 {vref}
Vq VQ 0 {{ "%.2f" | format(0.6 * kit.vdd) }}
Vanode ANODE 0 DC 0 AC 1

Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 spad_frontend
Cstart START 0 10f

{% include "gate_copy.j2" %}

* The armed state of every logic node, with D1 high so that MH is off. Near the trip point
* the comparator is bistable, and its other branch, with MH on, has a far lower gain. With
* START and D1 alone the search at ff_cold fell back to gmin stepping, which ignores
* nodesets, and landed on the other branch.
.nodeset v(START)=0 v(xdut.start_b)={vdd} v(xdut.out_b)={vdd} v(xdut.edge)=0 v(xdut.d1)={vdd} v(xdut.d2)=0
+ v(xdut.dly_b)={vdd} v(xdut.set_b)={vdd}

{% import "measure.j2" as measure -%}
.control
set num_threads=1

* threshold of the skewed gate, and the anode level that puts OUT there on the armed branch
{{ measure.input_for("gate_v", "Vgate_in", "GATE_OUT", "v(VDD_GATE) / 2", "0", "%g" | format(1.2 * kit.vdd), 24) }}
{{ measure.input_for("anode_v", "Vanode", "xdut.out", "$gate_v", "0", "0.3", 24) }}

* operating point there, which must put OUT within 10 mV of the threshold
alter Vanode dc = $anode_v
{{ measure.hold_near("out_v", "xdut.out", "$gate_v", "0.01") }}
let anode_mv = $anode_v * 1000
let gate_mv = $gate_v * 1000
let out_mv = out_v * 1000
print anode_mv gate_mv out_mv

* gain at the lowest frequency
ac dec 20 1k 1g
let gain = abs(v(xdut.out)[0])
set gain = "$&gain"

{{ measure.integrated_noise("vn", "xdut.out", "Vanode", "1k", "1g", "10meg") }}
let vn_in_mv = 1000 * vn
let vn_out_mv = 1000 * vn_out / $gain
let vn_spectrum_mv = 1000 * vn_integral
let vn_spot_nv = vn_spot * 1e9
print vn_in_mv vn_spectrum_mv vn_out_mv vn_spot_nv vn_spot_ratio
.endc

.end
