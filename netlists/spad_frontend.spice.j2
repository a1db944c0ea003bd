* spad_frontend: SPAD sensing front end on {{ kit.name }}, sizes from the sizing code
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

* hysteresis: once EDGE is high, D1 is low and MH shares the N1 diode current with MN1, so the
* anode must fall below the trip point by the hysteresis before OUT is released. D1 follows EDGE,
* which switches below half supply, so the loop is still open while OUT sits at the skewed gate's
* threshold.
{{ dev("MH", "N1", "N1", "D1", "VSS") }}

* blank inverter
{{ dev("MIBP", "BLANK_B", "BLANK", "VDD", "VDD") }}
{{ dev("MIBN", "BLANK_B", "BLANK", "VSS", "VSS") }}

* skewed gate, the only reader of OUT, and the edge it gives the pulser
{{ dev("MKP", "OUT_B", "OUT", "VDD", "VDD") }}
{{ dev("MKN", "OUT_B", "OUT", "VSS", "VSS") }}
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
