* a netlist with no current_core in it
.subckt dummy_cell OUTP OUTN VB_CAS VB_SRC VSSA
Cw0 OUTP VB_SRC 3e-16
.ends dummy_cell
