* spad after Cova, Longoni and Andreoni, "Towards picosecond resolution with single-photon
* avalanche diodes" (Rev. Sci. Instrum., 1981); C_D 7.0 fF, R_D 8.6 kOhm for 32 um over 12 um
.subckt spad CAT AN PH vbd=26.2 rd=8.6k cd=7f cpad=80f ilatch=100u tau=22.7p
Cd   CAT AN {cd}
Cpad CAT 0 {cpad}
* avalanche current: CAT -> vav (0 V ammeter) -> IAV -> AN
vav  CAT IAV 0
Bav  IAV AN I = v(s) * max(v(IAV,AN) - vbd, 0) / rd
* avalanche state s: a first-order lag (1 Ohm, tau/1 Ohm) toward 1 while a photon triggers or the
* current stays above the latching current, toward 0 otherwise
Rs   s 0 1
Cs   s 0 {tau}
Bs   0 s I = (v(PH) > 0.5 || (v(s) > 0.5 && v(s)*max(v(IAV,AN) - vbd, 0)/rd > ilatch)) ? 1 : 0
.ends spad
