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

* blank inverter
{{ dev("MIBP", "BLANK_B", "BLANK", "VDD", "VDD") }}
{{ dev("MIBN", "BLANK_B", "BLANK", "VSS", "VSS") }}

* edge pulser: SET_B = NAND(OUT, DLY_B), DLY_B is OUT inverted three times
{{ dev("MSP1", "SET_B", "OUT", "VDD", "VDD", size="MSP") }}
{{ dev("MSP2", "SET_B", "DLY_B", "VDD", "VDD", size="MSP") }}
{{ dev("MSN1", "SET_B", "OUT", "SX", "VSS", size="MSN") }}
{{ dev("MSN2", "SX", "DLY_B", "VSS", "VSS", size="MSN") }}
{{ dev("MD1P", "D1", "OUT", "VDD", "VDD") }}
{{ dev("MD1N", "D1", "OUT", "VSS", "VSS") }}
{{ dev("MD2P", "D2", "D1", "VDD", "VDD") }}
{{ dev("MD2N", "D2", "D1", "VSS", "VSS") }}
{{ dev("MD3P", "DLY_B", "D2", "VDD", "VDD") }}
{{ dev("MD3N", "DLY_B", "D2", "VSS", "VSS") }}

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
