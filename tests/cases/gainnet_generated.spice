* Gainnet netlist as written by the former generated schematic, kept as the reference of the redrawn schematic
.subckt gainnet VSS IN1 SUM1 OUT1 IN2 SUM2 OUT2
*.PININFO VSS:B IN1:I SUM1:B OUT1:B IN2:I SUM2:B OUT2:B
XRIN11 IN1M1 IN1 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRIN12 IN1M2 IN1M1 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRIN13 IN1M3 IN1M2 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRIN14 SUM1 IN1M3 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRF11 F1M1 SUM1 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRF12 F1M2 F1M1 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRF13 F1M3 F1M2 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRF14 OUT1 F1M3 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRIN21 IN2M1 IN2 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRIN22 IN2M2 IN2M1 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRIN23 IN2M3 IN2M2 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRIN24 SUM2 IN2M3 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRF21 F2M1 SUM2 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRF22 F2M2 F2M1 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRF23 F2M3 F2M2 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
XRF24 OUT2 F2M3 VSS sky130_fd_pr__res_high_po W=1.41 L=110 mult=1 m=1
.ends
