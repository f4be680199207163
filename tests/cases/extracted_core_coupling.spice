* current_core coupling case for the decoupling tests
.subckt current_core OUTP OUTN GATEP GATEN VB_CAS VB_SRC VSSA
X0 common GATEP OUTP VSSA sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
Cw0 OUTP VB_SRC 3e-16
Cw1 VB_SRC VSSA 2e-15
Cw2 VB_CAS VB_SRC 1.5e-15
Cw3 OUTN VB_CAS 1e-16
.ends current_core
