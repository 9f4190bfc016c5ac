* SPAD bench model (a bench part, not IP): a thick-epitaxy SPAD after Cova, Longoni and Andreoni,
* "Towards picosecond resolution with single-photon avalanche diodes" (Rev. Sci. Instrum., 1981).
*   C_D = eps_Si*A/W = 11.7*8.854e-12 * pi*(16e-6)^2 / 12e-6 = 7.0 fF   (32 um diameter over 12 um)
*   R_D = W^2/(2*eps_Si*v_sat*A) = (12e-6)^2/(2*1.036e-10*1e5*8.04e-10) = 8.6 kOhm (space charge)
*   V_BD = 26.2 V; the avalanche current is s*(V(CAT,AN) - V_BD)/R_D, where s is the avalanche state:
*   it rises 10-90 % in 50 ps (tau = 50 ps/2.2 = 22.7 ps) when a photon arrives (PH > 0.5 V) and
*   decays with the same tau once the current falls below the 100 uA latching current.
*   The 80 fF pad load on CAT is part of this model.
* Ports: CAT (cathode and pad), AN (anode), PH (photon trigger, 0/1 V). The avalanche current is
* i(v.XSPAD.vav), which benches integrate into the avalanche charge.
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
