* lamqr_pixel
.subckt lamqr_pixel CAT VREF VRST IBC IBDT EN TPULL PULSE VDD6 VDD3 VDD18 VSS
* analog path
XDIV  CAT SENSE VRST RSTR3 VDD3 VSS lamqr_div
XCMP  SENSE VREF OUT KX EN3 IBC NB VDD3 VSS lamqr_cmp
* VPB joined to the follower's sense input VPBS here
XKICK KX ARM3 HOLD3 RSTR3 EN3 QG QX NB VPB VPB VDD3 VSS lamqr_kick
XSW   CAT QG QX RSTG NB EN3 VDD6 VDD3 VSS lamqr_sw
XTP   CAT TP3 VDD3 VSS lamqr_tpull

* logic, dead time, shifters
XLSD  OUT DET VDD3 VDD18 VSS lamqr_lsd
XCTL  DET DTO EN TPULL PULSE GO ARM HOLD RST RSTR TP ENC VDD18 VSS lamqr_ctl
XDT   GO DTO IBDT VDD18 VSS lamqr_dt
XSARM ARM ARM3 VDD18 VDD3 VSS lamqr_lsu3
XSTP  TP TP3 VDD18 VDD3 VSS lamqr_lsu3
XSEN  ENC EN3 VDD18 VDD3 VSS lamqr_lsu3
XSHLD HOLD HOLD3 VDD18 VDD3 VSS lamqr_lsu3h
XSRST RSTR RSTR3 VDD18 VDD3 VSS lamqr_lsu3h
XSRG  RST RSTG VDD18 VDD3 VDD6 VSS lamqr_lsu6
* estimated wire loads, from a 60 x 60 um pixel floor plan; the nets of the drawn cells carry
* their extracted capacitance instead
* CAT: the pad-to-switch strap, outside every drawn cell
CW_CAT   CAT   VSS 10f
* test pull and 1.8 V logic nets
CW_TP3   TP3   VSS 4f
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
