* settle case with a garbled width
Cin ld 0 100f
xdut vdd vss ld core
.subckt core VDD VSS LD
XRN LD VDD GROUP VSS sky130_fd_pr__nfet_01v8 w=0.4x2 l=0.15
.ends core
.end
