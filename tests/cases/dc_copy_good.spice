* small extraction for the DC copy tests, written for them
.subckt top IN OUT VSSA VDD
X0 OUT IN VSSA__t0 VSSA__t1 sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X1 VSSA__t2 VSSA__t2 VSSA__t2 VSSA__t3 sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X3 VDD OUT VSSA__t4 sky130_fd_pr__res_high_po_5p73 l=12.73
Rw0 VSSA VSSA__n0 10
Rw1 VSSA__n0 VSSA__t0 20
Rw2 VSSA__n0 VSSA__t1 40
Rw3 VSSA__t1 VSSA__t0 80
Rw4 VSSA__n0 VSSA__t2 30
Rw5 VSSA__t2 VSSA__t3 5
Rw6 VSSA__t3 VSSA__t4 50
Rw7 VSSA VSSA__t4 60
Rw8 OUT OUT__t0 3
Cw0 OUT VSSA__n0 1e-15
Cw1 IN VSSA 2e-16
.ends top
