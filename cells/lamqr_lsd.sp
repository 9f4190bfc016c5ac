* lamqr_lsd: the comparator's 0-3.3 V output down to 1.8 V logic (DET). Y = A.
*
* A takes two thick inverters on VDD3 (the first within the input-load limit of nfet 1/0.5 and pfet 2/0.5),
* giving AB3 and A3 at full 3.3 V swing. Y is then driven by two thick NMOS with 3.3 V gates: MU, a
* follower from VDD18 on A3, which takes Y all the way to VDD18 (its gate is VDD18 + 1.4 V) and, being
* on in both directions while A3 is high, ties Y to VDD18 so that a kick decays at once; and MD on
* AB3, to VSS, under a cascode MDC (gate VDD3). So Y reaches 1.8 V gates at no more than VDD18, with no
* 1.8 V device in the cell.
* A rising turns MD off before MU on; A falling turns MD on one inverter before MU goes off, a short
* overlap that MD wins (MU is a follower there). AB3's edges couple into Y through MD: MDC spreads that
* charge over M and filters it, and AB3's fall is slowed (XM1), so that Y stays within about 50 mV above
* VDD18 and 80 mV below VSS, and the next stage's 1.8 V gate sees at most 1.97 V at ff.
* With VDD18 at 0, Y is held at VSS by MU (A high) or MD through MDC (A low).
.subckt lamqr_lsd A Y VDD3 VDD18 VSS
XM1 AB3 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=0.6 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; below the input load limit (nfet 1/0.5); slows AB3's fall, the edge that kicks Y below VSS
XM2 AB3 A VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; input load limit: pfet 2/0.5
XM3 A3 AB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; second inverter: drives MU's gate alone
XM4 A3 AB3 VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 2:1
XMU VDD18 A3 Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; follower from VDD18: gate 3.3 V, source Y up to VDD18
XMDC Y VDD3 M VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; cascode, gate at VDD3: AB3's edges kick M first, and reach Y through MDC's resistance, spread over M
XMD M AB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pull-down; with MDC, beats the follower during the short overlap
.ends lamqr_lsd
