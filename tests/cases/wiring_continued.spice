* spad_frontend written by hand, with continuation lines and engineering suffixes
.SUBCKT SPAD_FRONTEND ANODE VQ VREF VBP BLANK CLK START
+ VDD VSS
C1 out VSS 1f
C2 out
+ VSS 2.5fF
C3 n1 VSS 0.002p
C4 n1
* the value follows on a line of its own
+ VDD
+ 3e-6n
C5 tail VSS 4e-9u
C6 tail VDD 5e-12m
C7 out_b VSS 1.5E-15
C8 set_b VSS .5F
C9 set_b VDD 2e-1f
.ENDS SPAD_FRONTEND
