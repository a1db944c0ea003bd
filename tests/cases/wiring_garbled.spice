* spad_frontend with a capacitor that has lost its value
.subckt spad_frontend ANODE VQ VREF VBP BLANK CLK START VDD VSS
Cw0 n1__label13xn0 VSS 1e-15
Cw1 out__label1xn1 VSS
Cw2 tail__label5xn3 VDD 3e-15
.ends spad_frontend
