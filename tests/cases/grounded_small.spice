* small extraction for the grounded copy
.subckt top IN OUT VDDA VSSA
X0 OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 IN IN__n1 12.5
R1 OUT OUT__n1 30.0
R2 VSSA VSSA__n1 2.0
R3 VDDA VDDA__n1 1.5
C0 IN OUT 5e-16
C1 IN__n1 OUT__n1 9e-17
C2 IN VDDA__n1 1e-15
C3 OUT__n1 VDDA 3e-15
C4 IN VSSA 2e-16
C5 IN__n1 VSSA 1e-16
C6 OUT VSSA__n1 4e-16
C7 OUT OUT__n1 7e-17
C8 OUT__n1 VSSA 6e-17
.ends top
