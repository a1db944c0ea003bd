* hysteresis: anode levels at which the skewed gate of spad_frontend on {{ kit.name }} switches on a slow ramp up and back down

* bias generator on its own supply
Vbias VDD_BIAS 0 {vdd}
{{ dev("MASTER", "VBP", "VBP", "VDD_BIAS", "VDD_BIAS", size="MBIAS") }}
Iref VBP 0 10u

* armed, CLK held high
Vdd VDD 0 {vdd}
Vblank BLANK 0 0
Vclk CLK 0 {vdd}
Vref VREF 0 {vref}
Vq VQ 0 {{ "%.2f" | format(0.6 * kit.vdd) }}

* anode: to 80 mV in 10 ns, up at 0.1 mV/ns to 200 mV, then down at the same rate to 50 mV
Vanode ANODE 0 PWL(0 0 5n 0 15n 0.08 1215n 0.2 2715n 0.05)

Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 spad_frontend
Cstart START 0 10f
.nodeset v(START)=0 v(xdut.start_b)={vdd} v(xdut.out_b)={vdd} v(xdut.edge)=0 v(xdut.d1)={vdd} v(xdut.d2)=0
+ v(xdut.dly_b)={vdd} v(xdut.set_b)={vdd}

{% import "measure.j2" as measure -%}
.control
set num_threads=1
tran 1n 2715n 0 1n

let half_supply = vecmax(v(VDD)) / 2
{{ measure.value_at("up_v", "v(ANODE)", "xdut.out_b", "$&half_supply", "fall", "15n") }}
{{ measure.value_at("down_v", "v(ANODE)", "xdut.out_b", "$&half_supply", "rise", "1215n") }}
let trip_up_mv = up_v * 1000
let release_mv = down_v * 1000
let hysteresis_mv = trip_up_mv - release_mv
print trip_up_mv release_mv hysteresis_mv
.endc

.end
