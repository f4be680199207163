* current_core whose extraction gives VB_CAS no wiring capacitance
.subckt current_core OUTP OUTN GATEP GATEN VB_CAS VB_SRC VSSA
Cw0 OUTP VB_SRC 3e-16
Cw1 VB_SRC VSSA 2e-15
.ends current_core
