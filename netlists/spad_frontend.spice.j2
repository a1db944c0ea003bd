* spad_frontend: SPAD sensing front end on {{ kit.name }}, first-cut sizes (replaced by the sizing study)
.subckt spad_frontend ANODE VQ VREF VBP BLANK CLK START VDD VSS

* ballast and blanking
{{ dev("MQ", "ANODE", "VQ", "QX", "VSS") }}
{{ dev("MQE", "QX", "BLANK_B", "VSS", "VSS") }}
{{ dev("MB", "ANODE", "BLANK_B", "VDD", "VDD") }}

* tail, slave of the bias generator on VBP, and its switch
{{ dev("MT", "TAILT", "VBP", "VDD", "VDD") }}
{{ dev("MTE", "TAIL", "BLANK", "TAILT", "VDD") }}

* input pair, n-well on the tail, with end dummies
{{ dev("MP1", "N1", "ANODE", "TAIL", "TAIL") }}
{{ dev("MP2", "OUT", "VREF", "TAIL", "TAIL") }}
{{ dev("MPD1", "N1", "TAIL", "TAIL", "TAIL", size="MPD") }}
{{ dev("MPD2", "N1", "TAIL", "TAIL", "TAIL", size="MPD") }}

* load mirror with end dummies
{{ dev("MN1", "N1", "N1", "VSS", "VSS") }}
{{ dev("MN2", "OUT", "N1", "VSS", "VSS") }}
{{ dev("MND1", "N1", "VSS", "VSS", "VSS", size="MND") }}
{{ dev("MND2", "N1", "VSS", "VSS", "VSS", size="MND") }}

* output clamp while blanked
{{ dev("MC", "OUT", "BLANK", "VSS", "VSS") }}

* hysteresis: once OUT is high, D2 is low and MH shares the N1 diode current with MN1, so the
* anode must fall below the trip point by the hysteresis before OUT is released. D2 is a full
* logic level, where OUT_B sits up to 0.1 V above VSS at ff 85 C and would leave MH half off.
{{ dev("MH", "N1", "N1", "D2", "VSS") }}

* blank inverter
{{ dev("MIBP", "BLANK_B", "BLANK", "VDD", "VDD") }}
{{ dev("MIBN", "BLANK_B", "BLANK", "VSS", "VSS") }}

* skewed gate, the only reader of OUT, and the edge it gives the pulser
{{ dev("MKP", "OUT_B", "OUT", "VDD", "VDD") }}
{{ dev("MKN", "OUT_B", "OUT", "VSS", "VSS") }}
{{ dev("MEP", "EDGE", "OUT_B", "VDD", "VDD") }}
{{ dev("MEN", "EDGE", "OUT_B", "VSS", "VSS") }}

* delay chain from OUT_B to DLY_B; while CLK is low D1 is held high and D3 high, so DLY_B is low
{{ dev("MD1P1", "D1", "OUT_B", "VDD", "VDD", size="MD1P") }}
{{ dev("MD1P2", "D1", "CLK", "VDD", "VDD", size="MD1P") }}
{{ dev("MD1N1", "D1", "OUT_B", "D1X", "VSS", size="MD1N") }}
{{ dev("MD1N2", "D1X", "CLK", "VSS", "VSS", size="MD1N") }}
{{ dev("MD2P", "D2", "D1", "VDD", "VDD") }}
{{ dev("MD2N", "D2", "D1", "VSS", "VSS") }}
{{ dev("MD3P1", "D3", "D2", "VDD", "VDD", size="MD3P") }}
{{ dev("MD3P2", "D3", "CLK", "VDD", "VDD", size="MD3P") }}
{{ dev("MD3N1", "D3", "D2", "D3X", "VSS", size="MD3N") }}
{{ dev("MD3N2", "D3X", "CLK", "VSS", "VSS", size="MD3N") }}
{{ dev("MD4P", "DLY_B", "D3", "VDD", "VDD") }}
{{ dev("MD4N", "DLY_B", "D3", "VSS", "VSS") }}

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
