* lamqr_sw: the cascoded quench and reset switches on CAT, and the weak keeper.
*   CAT --[MCN cascode, gate VDD3]-- QX --[MQ quench, gate QG]-- VSS
*   VDD6 --[MR reset, gate RSTG]-- RX --[MCP cascode, gate VDD3]-- CAT
*   VDD6 --[MK keeper]-- RX, mirrored from NB through MKD, on only while EN3 = VDD3
* Oxide: the cascodes keep QX <= VDD3 - Vt and RX >= VDD3 + |Vt|, so no gate sees more than
* VDD6 - VDD3 = 3.5 V (ff) from any terminal; the keeper's gate sits one Vsg below VDD6.
* Junctions: nf fingers of width Wf share diffusions: nf/2 drain strips and nf/2 + 1 source strips
* (even nf), each 0.29 um long; interior strips count 0.58 um of perimeter, end strips Wf + 0.58 um.
.subckt lamqr_sw CAT QG QX RSTG NB EN3 VDD6 VDD3 VSS
* quench NMOS: >= 7 mA at ss_cold with QG at its kicked peak (~2.5 V) and ~1 V across it; about
* 190 uA/um at Vgs 2.5 V (tt and ss_cold alike), so 60 um leaves room for the cascode's drop.
* L = 0.5 um, the shortest thick gate: least gate charge for the kick.
XMQ  QX QG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
* NMOS cascode, gate at VDD3: keeps QX <= ~2.5 V while CAT sits at VDD6; as wide as the switch so
* that its Vgs (3.3 V - QX) drop stays small; its drain strips (interior) are the load on CAT.
XMCN CAT VDD3 QX VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
* reset PMOS: >= 2.2 mA at ss_cold with VDD6 - 5 % and VDD3 + 5 % (Vsg = 2.8 V); about 85 uA/um at
* Vsg 2.8 V and 1 V across it, halved by the cascode in series: 48 um. Body and source at VDD6.
XMR  RX RSTG VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=1.16 ps=25.16
* PMOS cascode, gate at VDD3: keeps the reset PMOS's drain above VDD3 + |Vt| while CAT is held at
* VSS; same width as the reset PMOS; body at VDD6 (shared n-well); drain strips are CAT's load.
XMCP CAT VDD3 RX VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=1.16 ps=25.16
* keeper: NB mirror (5 uA per um at L = 1 um, interfaces.md) W = 1 um sinks 5 uA from the diode MKD;
* MKE (gate EN3) in the source leg turns the keeper off while disabled, with its drain kept low.
XMKN KM NB KS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS cascode, gate VDD3: KG sits one Vsg below VDD6 (up to 6.9 V at ff when off), which would put
* 6 V across MKN's gate and drain; the cascode keeps KM <= VDD3 - Vt
XMKC KG VDD3 KM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKE KS EN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeper diode and keeper, 1:1 at L = 2 um: 5 uA into CAT (row: 2 to 10 uA), long L for a high
* output resistance and little gate leakage into CAT's timing
XMKD KG KG VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK  RX KG VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lamqr_sw
