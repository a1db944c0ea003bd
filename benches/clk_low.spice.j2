* clk_low: START edges of spad_frontend on {{ kit.name }} while CLK is held low over the exit from blanking and a photon

* bias generator on its own supply
Vbias VDD_BIAS 0 {vdd}
{{ dev("MASTER", "VBP", "VBP", "VDD_BIAS", "VDD_BIAS", size="MBIAS") }}
Iref VBP 0 10u

* supply and controls: CLK low from 10 ns to 30 ns with BLANK falling at 20 ns, and again
* from 120 ns to 130 ns with the pixel armed
Vdd VDD 0 {vdd}
Vblank BLANK 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
Vclk CLK 0 PWL(0 {vdd} 10n {vdd} 10.05n 0 30n 0 30.05n {vdd} 120n {vdd} 120.05n 0 130n 0 130.05n {vdd})
Vref VREF 0 {vref}
Vq VQ 0 {{ "%.2f" | format(0.6 * kit.vdd) }}

* SPAD junction and three photons: 15 fC at 25 ns, while CLK is low and the anode is still near
* VDD after blanking; 15 fC at 124 ns, while CLK is low and the anode is at rest; 22.5 fC
* (0.3 V) at 200 ns, which must set START. The last one is the larger avalanche because this
* bench asks whether the comparator has released, not whether it catches a 0.2 V pulse, which
* is the avalanche bench's row. The anode is at rest by 90 ns on the schematic at tt, ss_cold
* and ff_hot, which leaves margin for the extracted netlist and the other corners.
Cspad ANODE 0 60f
Iphoton 0 ANODE PWL(0 0 25n 0 25.01n 100u 25.16n 100u 25.17n 0 124n 0 124.01n 100u 124.16n 100u 124.17n 0
+ 200n 0 200.01n 150u 200.16n 150u 200.17n 0)

Xdut ANODE VQ VREF VBP BLANK CLK START VDD 0 spad_frontend
Cstart START 0 10f

* The latch is bistable, and without a nodeset the operating point can land on its
* metastable point, where both NAND gates conduct. START low is the state after a reset.
.nodeset v(START)=0

{% import "edges.j2" as edges -%}
.control
set num_threads=1
tran 0.2n 220n

* edges before the second photon, and on it
{{ edges.count_edges("clk_low_edges", "START", "VDD", "1n", "200n") }}
{{ edges.count_edges("detect_edges", "START", "VDD", "200n", "218n") }}

let wrong_starts = clk_low_edges + (detect_edges ne 1)
print wrong_starts
.endc

.end
