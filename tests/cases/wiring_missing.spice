* spad_frontend without SET_B, which the budget names
.subckt spad_frontend ANODE VQ VREF VBP BLANK CLK START VDD VSS
Cw0 n1__label13xn0 VSS 1e-15
Cw1 n1__label13xt0 out__label1xn1 5e-16
Cw2 out__label1xn1 VSS 1.5e-15
Cw3 out__label1xt0 out_b__label14xn0 2.5e-16
Cw4 tail__label5xn3 VDD 3e-15
Cw5 out_b__label14xn0 VSS 1e-15
Cw6 sx__a_3454_1780t0 VSS 2e-16
.ends spad_frontend
