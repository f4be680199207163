* small extraction without capacitors, written for the DC copy tests
.subckt top IN OUT VSSA VDD
X0 OUT IN VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
Rw0 OUT OUT__t0 3
.ends top
