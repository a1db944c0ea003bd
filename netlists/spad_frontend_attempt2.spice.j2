* spad_frontend, attempt-2 comparator, on {{ kit.name }}: a candidate of the comparator study, sizes from bobfront.sizing.attempt2
.subckt spad_frontend ANODE VQ VREF VBP BLANK CLK START VDD VSS{{ " OUT" if probe_out else "" }}

* ballast and blanking
{{ dev("MQ", "ANODE", "VQ", "QX", "VSS") }}
{{ dev("MQE", "QX", "BLANK_B", "VSS", "VSS") }}
{{ dev("MB", "ANODE", "BLANK_B", "VDD", "VDD") }}

* tail, slave of the bias generator on VBP, and its switch
{{ dev("MT", "TAILT", "VBP", "VDD", "VDD") }}
{{ dev("MTE", "TAIL", "BLANK", "TAILT", "VDD") }}

* input pair with end dummies; the n-well is on {{ pair_well }}
{{ dev("MP1", "N1", "ANODE", "TAIL", pair_well) }}
{{ dev("MP2", "OUT", "VREF", "TAIL", pair_well) }}
{{ dev("MPD1", "N1", "TAIL", "TAIL", pair_well, size="MPD") }}
{{ dev("MPD2", "N1", "TAIL", "TAIL", pair_well, size="MPD") }}

* load mirror with end dummies
{{ dev("MN1", "N1", "N1", "VSS", "VSS") }}
{{ dev("MN2", "OUT", "N1", "VSS", "VSS") }}
{{ dev("MND1", "N1", "VSS", "VSS", "VSS", size="MND") }}
{{ dev("MND2", "N1", "VSS", "VSS", "VSS", size="MND") }}

* OUT clamp: at rest it passes half the pair's imbalance from N1 to OUT, and holds OUT below the
* gate's threshold by the gap that its density against the replica's sets
{{ dev("MCL", "N1", "VCL", "OUT", "VSS") }}

* replica of the clamp over a copy of the gate's input device, fed by one pull-up finger; its
* switch opens the branch while blanked
{{ dev("MRT", "RT", "VBP", "VDD", "VDD") }}
{{ dev("MRE", "VCL", "BLANK", "RT", "VDD") }}
{{ dev("MCR", "VCL", "VCL", "RX", "VSS") }}
{{ dev("MKR", "RX", "RX", "VSS", "VSS") }}

* OUT held low while blanked
{{ dev("MC", "OUT", "BLANK", "VSS", "VSS") }}

* reader: pseudo-NMOS gate with two pull-up fingers, the only reader of OUT
{{ dev("MKP", "OUT_B", "VBP", "VDD", "VDD") }}
{{ dev("MKN", "OUT_B", "OUT", "VSS", "VSS") }}

* Feedback onto OUT once D1 has fallen, which gives the hysteresis. D1 falls only after EDGE
* has risen, so the loop is open while OUT sits at the gate's threshold, where the noise bench
* biases it.
{{ dev("MFL", "FB", "VBP", "VDD", "VDD") }}
{{ dev("MFS", "OUT", feedback_gate, "FB", "VDD") }}

* blank inverter
{{ dev("MIBP", "BLANK_B", "BLANK", "VDD", "VDD") }}
{{ dev("MIBN", "BLANK_B", "BLANK", "VSS", "VSS") }}

* edge inverter, skewed high for the falling OUT_B
{{ dev("MEP", "EDGE", "OUT_B", "VDD", "VDD") }}
{{ dev("MEN", "EDGE", "OUT_B", "VSS", "VSS") }}

* delay chain from EDGE to DLY_B; while CLK is low D2 is held high, so DLY_B is low
{{ dev("MD1P", "D1", "EDGE", "VDD", "VDD") }}
{{ dev("MD1N", "D1", "EDGE", "VSS", "VSS") }}
{{ dev("MD2P1", "D2", "D1", "VDD", "VDD", size="MD2P") }}
{{ dev("MD2P2", "D2", "CLK", "VDD", "VDD", size="MD2P") }}
{{ dev("MD2N1", "D2", "D1", "D2X", "VSS", size="MD2N") }}
{{ dev("MD2N2", "D2X", "CLK", "VSS", "VSS", size="MD2N") }}
{{ dev("MD3P", "DLY_B", "D2", "VDD", "VDD") }}
{{ dev("MD3N", "DLY_B", "D2", "VSS", "VSS") }}

* edge pulser: SET_B = NAND(EDGE, DLY_B), low for the chain delay after OUT rises
{{ dev("MSP1", "SET_B", "EDGE", "VDD", "VDD", size="MSP") }}
{{ dev("MSP2", "SET_B", "DLY_B", "VDD", "VDD", size="MSP") }}
{{ dev("MSN1", "SET_B", "EDGE", "SX", "VSS", size="MSN") }}
{{ dev("MSN2", "SX", "DLY_B", "VSS", "VSS", size="MSN") }}

* latch: START = NAND(SET_B, START_B), START_B = NAND(CLK, START)
{{ dev("MLAP1", "START", "SET_B", "VDD", "VDD", size="MLAP") }}
{{ dev("MLAP2", "START", "START_B", "VDD", "VDD", size="MLAP") }}
{{ dev("MLAN1", "START", "SET_B", "AX", "VSS", size="MLAN") }}
{{ dev("MLAN2", "AX", "START_B", "VSS", "VSS", size="MLAN") }}
{{ dev("MLBP1", "START_B", "CLK", "VDD", "VDD", size="MLBP") }}
{{ dev("MLBP2", "START_B", "START", "VDD", "VDD", size="MLBP") }}
{{ dev("MLBN1", "START_B", "CLK", "BX", "VSS", size="MLBN") }}
{{ dev("MLBN2", "BX", "START", "VSS", "VSS", size="MLBN") }}
.ends
