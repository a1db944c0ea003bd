* blanked: current of spad_frontend on {{ kit.name }} with BLANK asserted

* bias generator on its own supply
Vbias VDD_BIAS 0 {vdd}
{{ dev("MASTER", "VBP", "VBP", "VDD_BIAS", "VDD_BIAS", size="MBIAS") }}
Iref VBP 0 10u

* blanked: the anode is held at VDD and the tail is off
Vdd VDD 0 {vdd}
Vblank BLANK 0 {vdd}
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
let blanked_na = -i(Vdd) * 1e9
print blanked_na
.endc

.end
