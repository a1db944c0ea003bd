* supply: armed current of spad_frontend on {{ kit.name }}

* bias generator on its own supply, so that its current is not counted
Vbias VDD_BIAS 0 {vdd}
{{ dev("MASTER", "VBP", "VBP", "VDD_BIAS", "VDD_BIAS", size="MBIAS") }}
Iref VBP 0 10u

* armed, anode at rest through the ballast
Vdd VDD 0 {vdd}
Vblank BLANK 0 0
Vclk CLK 0 {vdd}
Vref VREF 0 {vref}
Vq VQ 0 {{ "%.2f" | format(0.6 * kit.vdd) }}

Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 spad_frontend
Cstart START 0 10f

* The latch is bistable, and without a nodeset the operating point can land on its
* metastable point, where both NAND gates conduct. START low is the state after a reset.
.nodeset v(START)=0

.control
set num_threads=1
op
let active_ua = -i(Vdd) * 1e6
print active_ua
.endc

.end
