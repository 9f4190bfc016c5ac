* lamqr_dt: dead-time delay. GO rising starts a constant-current ramp down on a MIM C_d; a
* hysteretic current comparator (a CMOS Schmitt trigger whose threshold is the IBDT diode's own
* gate voltage) turns the crossing into DTO. GO falling precharges C_d at once; DTO falls as
* C_d passes the upper threshold on its way back to VDD18.
*
* Delay = C_d * (VDD18 - V_trip) / IBDT, V_trip = V_GS(IBDT) less the comparator's slew lag
* (Y must charge ~6 fF from IBDT/2; the trip lands ~0.35 V lower on the ramp at tt, a lag that
* scales with 1/IBDT like the ramp itself).
*  - the slope is IBDT itself (1:1 NMOS mirror), so VDD18 supplies only C_d*VDD18 per event,
*    the reference branch while GO = 1, and the logic;
*  - the threshold is the diode's V_GS, a bias, not a share of VDD18: at ss (V_GS up, VDD18
*    -5 %) the swing shrinks while the MIM is +11.5 %, at ff the reverse, so the corners
*    largely cancel (4.55-4.92 ns over the five corners); at 1 uA V_GS drops and the delay
*    is ~11x the 10 uA one;
*  - C_d (XCD) is the one trim knob: ~0.1 ns per fF (~0.2 ns per um2 of MIM).
* IBDT open: every mirror gate sits at VSS, C_d stays precharged, DTO stays low, no current.
.subckt lamqr_dt GO DTO IBDT VDD18 VSS

* --- IBDT diode and mirrors (10 uA: V_GS ~0.8 V; 1 uA: near threshold) ---
* long L: little channel-length modulation; W/L = 1 sets the current density of the threshold
XMD   IBDT IBDT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ramp sink, 1:1 with the diode; its drain stays above 0.6 V (saturated) down to the trip
XMM   X IBDT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference branch, IBDT/2 (W/L = 0.5): feeds the comparator's PMOS load, only while GO = 1
XMB   BX IBDT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* GO switch of the reference branch: minimum, it carries 5 uA
XMBS  PB GO BX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PMOS diode and load, 1:1: IBDT/2 into Y. Small gates (0.25 um2 each, ~4 fF on PB) so that
* PB settles from VDD18 in ~1 ns at 10 uA (~10 ns at 1 uA), well before the trip
XMPD  PB PB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPL  Y PB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* PB pulled to VDD18 while GO = 0: load fully off between events (no standing current);
* minimum: PB has ~5 fF and ~20 ns to recover
XMPU  PB GO VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- current-starved stage: GO = 1 connects the sink, GO = 0 precharges C_d ---
* series switch: 1/0.15 drops < 20 mV at 10 uA; small drain keeps C_d's junction share low
XMS   CD GO X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge: 4/0.15 resets ~45 fF by 1.3 V in ~0.1 ns at ss_cold (reset budget 0.3 ns
* including the comparator and the output)
XMR   CD GO VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* C_d: MIM, top plate on the ramp, bottom plate (larger parasitic) on VSS; trim knob
XCD   CD VSS sky130_fd_pr__cap_mim_m3_1 w=3.74 l=3.74

* --- threshold: hysteretic current comparator against the diode (the Schmitt trigger) ---
* sense NMOS: W/L = 1 at IBDT/2 is half the diode's density, so Y rises when CD falls ~50 mV
* below V_GS(IBDT); a small gate (0.18 um2) keeps Y's node and the Miller coupling from the
* ramp small, so Y slews at (IBDT/2 - I_sense)/C_Y with C_Y ~6 fF
XMT   Y CD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
* positive feedback: once YB starts to fall this PMOS adds ~20 uA into Y, so Y snaps high
* (the Schmitt action on a 0.2 V/ns ramp); it raises the release threshold, which the
* precharge passes in tens of ps
XMF   Y YB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reset path: while GO = 0, Y is pulled down through a stack whose top gate is C_d itself, so
* DTO falls only once C_d is back above ~1 V (reset: C_d is above 1.66 V when DTO crosses
* VDD18/2 at every corner); 1.26/0.15 pulls Y down against XMF in ~50 ps
XMRA  Y CD RA VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMRB  RA GOB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* GOB: a minimum inverter, it drives one gate
XGIN  GOB GO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGIP  GOB GO VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* --- output: Y -> YB -> DTO ---
* first inverter: NMOS 1.26 so YB falls (and XMF takes over) once Y is ~0.75 V; PMOS 1.68 so
* YB rises quickly on the reset (dt_reset at ss); together ~3 fF on Y
XI1N  YB Y VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XI1P  YB Y VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* output inverter: drives DTO's wire and the control's six DTO gates (~25 fF); NMOS 2.1 for the
* reset edge
XI2N  DTO YB VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
XI2P  DTO YB VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
.ends lamqr_dt
