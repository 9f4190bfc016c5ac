* lamqr_lsd
.subckt lamqr_lsd A Y VDD3 VDD18 VSS
XM1 AB3 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.6 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; below the input load limit (nfet 1/0.5); slows AB3's fall, the edge that kicks Y below VSS
XM2 AB3 A VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; input load limit: pfet 2/0.5
XM3 A3 AB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; second inverter: drives MU's gate alone
XM4 A3 AB3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 2:1
XMU VDD18 A3 Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; follower from VDD18: gate 3.3 V, source Y up to VDD18
XMDC Y VDD3 M VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; cascode, gate at VDD3: AB3's edges kick M first, and reach Y through MDC's resistance, spread over M
XMD M AB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pull-down; with MDC, beats the follower during the short overlap
.ends lamqr_lsd
