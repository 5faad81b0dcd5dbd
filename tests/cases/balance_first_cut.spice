* IF and tail-node capacitors of the first-cut core (commit 0556432), typed from the
* netlist that signoff extract wrote; the IFP-VSS side is 1.86 fF heavier.
.subckt swgm_core VDD VSS RFP RFN LOA LOB IFP IFN
Cw3 IFN VDD 2.45906e-15
Cw4 IFN VSS 1.16305e-15
Cw7 IFN xa 2.84147e-14
Cw8 IFN xb 2.84695e-14
Cw11 IFP VDD 2.7425e-15
Cw12 IFP VSS 3.02324e-15
Cw15 IFP xa 2.84636e-14
Cw16 IFP xb 2.84088e-14
.ends swgm_core
