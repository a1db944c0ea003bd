* recharge: START edges of spad_frontend on {{ kit.name }} while the anode recharges slowly through the trip points after a reset

* bias generator on its own supply
Vbias VDD_BIAS 0 {vdd}
{{ dev("MASTER", "VBP", "VBP", "VDD_BIAS", "VDD_BIAS", size="MBIAS") }}
Iref VBP 0 10u

* supply and controls
Vdd VDD 0 {vdd}
Vblank BLANK 0 0
Vclk CLK 0 PWL(0 {vdd} 15n {vdd} 15.05n 0 17n 0 17.05n {vdd})
Vq VQ 0 {{ "%.2f" | format(0.6 * kit.vdd) }}

* reference with the input noise of the specification, 1.5 mV rms in 0.5 ns steps. The
* noise steps are instantaneous, and one that falls on a PWL corner of another source stops
* the transient with "Timestep too small", so we delay them by 0.13 ns and keep every PWL
* corner in this deck off the 0.13 + k * 0.5 ns grid.
Vref VREF_DC 0 {vref}
Vnoise VREF VREF_DC trrandom(2 0.5n 0.13n 1.5m 0)

* anode: a detection at 10 ns, held through the reset, the tail of the recharge at 0.47 mV/ns
* from 21 ns to 446.5 ns, then at rest and a second detection at 466 ns
Vanode ANODE 0 PWL(0 0 10n 0 10.02n 0.3 20n 0.3 21n 0.2 446.5n 0 466n 0 466.02n 0.3)

Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 spad_frontend
Cstart START 0 10f

* The latch is bistable, and without a nodeset the operating point can land on its
* metastable point, where both NAND gates conduct. START low is the state after a reset.
.nodeset v(START)=0

{% import "edges.j2" as edges -%}
.control
set num_threads=1
tran 0.2n 480n

* edges after the reset, and on the second detection
{{ edges.count_edges("recharge_edges", "START", "VDD", "17n", "466n") }}
{{ edges.count_edges("detect_edges", "START", "VDD", "466n", "478n") }}

let wrong_starts = recharge_edges + (detect_edges ne 1)
print wrong_starts

* anode level where OUT is released after the reset, the lower trip point
let half_supply = vecmax(v(VDD)) / 2
meas tran release_v find v(ANODE) when v(xdut.out_b)=$&half_supply rise=1 from=17n
let release_mv = release_v * 1000
print release_mv
.endc

.end
