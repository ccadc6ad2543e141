* tailmirror_b9 : tailmirror with 9 output fingers, a test case of the mirror bench
.subckt tailmirror IN OUT VSS
XA_0 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XA_1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XB_0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XB_1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XB_2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XB_3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XB_4 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XB_5 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XB_6 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XB_7 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XB_8 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XDUMMY_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XDUMMY_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends tailmirror
