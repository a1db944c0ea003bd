* spad_frontend as Magic extracts it, cut down to a few pieces of each fast node, every node within its budget
.subckt spad_frontend ANODE VQ VREF VBP BLANK CLK START VDD VSS
X0 VSS__label17xt1 n1__label13xt0 n1__label13xt1 VSS__label17xt0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.5
X1 out__label1xt0 n1__label13xt2 VSS__label17xt2 VSS__label17xt3 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.5
Rw0 n1 n1__label13xt0 120.5
Rw1 out out__label1xt0 88.2
Cw0 n1__label13xn0 VSS 1e-15
Cw1 n1__label13xt0 out__label1xn1 5e-16
Cw2 out__label1xn1 VSS 1.5e-15
Cw3 OUT__label1xt0 out_b__label14xn0 2.5e-16
Cw4 tail__label5xn3 VDD 3e-15
Cw5 tail__label5xt1 ANODE__label11xn0 2e-15
Cw6 out_b__label14xn0 VSS 1e-15
Cw7 set_b__label15xn0 VDD 1.25e-15
Cw8 set_b__label15xt0 edge__label9xn0 5e-16
Cw9 tailt__label4xn0 VSS 4e-15
Cw10 out__label1xn2 set_b__label15xn1 1.25e-16
.ends spad_frontend
