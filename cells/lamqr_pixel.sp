* lamqr_pixel: the LAMQR active quench and reset front end for one SPAD (the top; not a leaf).
* Pins: CAT (SPAD cathode and pad), VREF, VRST (3.3 V domain references), IBC (20 uA master bias in),
* IBDT (dead-time bias in, 10 uA shortest), EN, TPULL (1.8 V logic in), PULSE (1.8 V logic out),
* VDD6, VDD3, VDD18, VSS.
* The CW_* capacitors are estimated wire loads of the nets between blocks (the drawn and extracted
* blocks replace them); every other element is a block of cells/.
.subckt lamqr_pixel CAT VREF VRST IBC IBDT EN TPULL PULSE VDD6 VDD3 VDD18 VSS
* --- analog path: divider, comparator, kick, switches, test pull ---
XDIV  CAT SENSE VRST RSTR3 VDD3 VSS lamqr_div
XCMP  SENSE VREF OUT EN3 IBC NB VDD3 VSS lamqr_cmp
XKICK OUT ARM3 HOLD3 RSTR3 EN3 QG QX NB VDD3 VSS lamqr_kick
XSW   CAT QG QX RSTG NB EN3 VDD6 VDD3 VSS lamqr_sw
XTP   CAT TP3 VDD3 VSS lamqr_tpull
* --- logic, dead time, shifters ---
XLSD  OUT DET VDD3 VDD18 VSS lamqr_lsd
XCTL  DET DTO EN TPULL PULSE GO ARM HOLD RST RSTR TP ENC VDD18 VSS lamqr_ctl
XDT   GO DTO IBDT VDD18 VSS lamqr_dt
XSARM ARM ARM3 VDD18 VDD3 VSS lamqr_lsu3
XSTP  TP TP3 VDD18 VDD3 VSS lamqr_lsu3
XSEN  ENC EN3 VDD18 VDD3 VSS lamqr_lsu3
XSHLD HOLD HOLD3 VDD18 VDD3 VSS lamqr_lsu3h
XSRST RSTR RSTR3 VDD18 VDD3 VSS lamqr_lsu3h
XSRG  RST RSTG VDD18 VDD3 VDD6 VSS lamqr_lsu6
* --- estimated wire loads (fF), from a 60 x 60 um pixel floor plan ---
* CAT: pad-to-switch strap, 10 fF (Architecture, block table)
CW_CAT   CAT   VSS 10f
* the analog nets between neighbouring blocks: a few tens of um of met1-met2 at ~0.1 fF/um
CW_SENSE SENSE VSS 2f
CW_OUT   OUT   VSS 5f
CW_QG    QG    VSS 5f
CW_QX    QX    VSS 4f
CW_RSTG  RSTG  VSS 5f
CW_NB    NB    VSS 6f
* 3.3 V control nets, each running to one or two blocks
CW_ARM3  ARM3  VSS 4f
CW_HLD3  HOLD3 VSS 4f
CW_RST3  RSTR3 VSS 6f
CW_TP3   TP3   VSS 4f
CW_EN3   EN3   VSS 6f
* 1.8 V nets inside the logic corner
CW_DET   DET   VSS 3f
CW_GO    GO    VSS 2f
CW_DTO   DTO   VSS 2f
CW_ARM   ARM   VSS 2f
CW_HOLD  HOLD  VSS 2f
CW_RST   RST   VSS 2f
CW_RSTR  RSTR  VSS 2f
CW_TP    TP    VSS 2f
CW_ENC   ENC   VSS 2f
.ends lamqr_pixel
