* current_core with a capacitor line that can't be read
.subckt current_core OUTP OUTN GATEP GATEN VB_CAS VB_SRC VSSA
Cw0 OUTP VB_SRC 3e-16
Cw1 VB_SRC VSSA two_fF
Cw2 VB_CAS VB_SRC 1.5e-15
.ends current_core
