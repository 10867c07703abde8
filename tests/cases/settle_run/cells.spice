* Cells of the settle case

.subckt core VDD VSS VG LD COL0 COL1 COL0_N COL1_N ROW0 ROW0_N
XM0 D0 VG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1 D1 VG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmux D0 D1 LD COL0 COL1 COL0_N COL1_N ROW0 ROW0_N VDD VSS mux
XR0 VDD LD VSS sky130_fd_pr__res_xhigh_po_0p35 l=14
.ends core

.subckt mux D0 D1 LD COL0 COL1 COL0_N COL1_N ROW0 ROW0_N VDD VSS
XC0N D0 COL0 GROUP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC0P D0 COL0_N GROUP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XC1N D1 COL1 GROUP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1P D1 COL1_N GROUP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRN GROUP ROW0 LD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRP GROUP ROW0_N LD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C1 GROUP VSS 2f
.ends mux
