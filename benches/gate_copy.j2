* a copy of the skewed gate on its own supply, searched for its threshold
Vgate VDD_GATE 0 {vdd}
Vgate_in GATE_IN 0 0
{{ dev("MKPCOPY", "GATE_OUT", "GATE_IN", "VDD_GATE", "VDD_GATE", size="MKP") }}
{{ dev("MKNCOPY", "GATE_OUT", "GATE_IN", "0", "0", size="MKN") }}
