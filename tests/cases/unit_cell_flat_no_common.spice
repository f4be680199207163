* unit_cell_flat.spice with the switch pair's common node left unnamed, as
* the extraction names a net that it can't match to the schematic
.subckt unit_cell ROW ROW_NEXT COLUMN CLK OUTP OUTN VB_CAS VB_SRC VDDD VSSD VSSA
XROW_PFET selb ROW VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
XNEXT_PFET logic_up ROW_NEXT VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
XCOLUMN_PFET selb COLUMN logic_up VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
XROW_NFET selb ROW logic_down VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XNEXT_NFET logic_down ROW_NEXT VSSD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XCOLUMN_NFET logic_down COLUMN VSSD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XINVERTER_PFET sel selb VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
XINVERTER_NFET sel selb VSSD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDATA_P write_p selb VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XCLOCK_P gatep CLK write_p VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XDATA_N write_n sel VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XCLOCK_N gaten CLK write_n VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
XUP_P gatep gaten VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XUP_N gaten gatep VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XDOWN_P gatep gaten VSSD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1
XDOWN_N gaten gatep VSSD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1
XCORE_XSWP OUTP gatep net_1_205_3_44 VSSA sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 nf=1
XCORE_XSWN OUTN gaten net_1_205_3_44 VSSA sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 nf=1
XCORE_XCAS net_1_205_3_44 VB_CAS xcore_middle VSSA sky130_fd_pr__nfet_01v8 w=3.14 l=0.5 nf=1
XCORE_XSRC xcore_middle VB_SRC VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.76 l=2.0 nf=1
C0 gatep net_1_205_3_44 5e-17
C1 gaten net_1_205_3_44 5e-17
.ends unit_cell
