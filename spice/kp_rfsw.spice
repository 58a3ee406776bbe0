* kp_rfsw: the swap of the sensing chain: eight NMOS RF switches between the path nodes
* (kp_tap) and the two detectors' gate pairs (kp_det), and their decode
*
*   sw=0: in path (ip, in) -> detector 1 (g1p, g1n), out path (op, on) -> detector 2
*   sw=1: in path -> detector 2, out path -> detector 1
*   rfon=0 or ten=0: all eight open. pchk=1: the out path's four open (the pilot check
*   compares the in path with I_th, which th1/th2 turn on in the out path's detector).
*   th2 = en & pchk & ~sw, th1 = en & pchk & sw (en = rfon & ten): which detector's
*   pilot-threshold sink is on.
*
* Switches: sg13_lv_nmos w=2u l=0.13u, one finger, gate to vdd (on) or vss. Both sides sit at
*   0 V in DC (kp_tap's path resistors, kp_det's input resistors), so VGS = vdd when on and
*   there is no body effect: Ron ~0.7 to 1 kohm. What a switch costs is the RC that Ron makes
*   with what it drives (the detector input: its coupling MIM in series with the gate, the
*   other switch's junction, ~8 fF): omega R C ~0.25, a few % of the 5.8 GHz amplitude, and
*   the same on both paths. Wider switches lower Ron and add junction and channel charge to
*   Cp (~2 fF a um), which costs the tap's C_T / (C_T + Cp) and the pin load. The channel
*   charge a switch lets go at a swap (~2 fC) leaves through the 100 kohm path and input
*   resistors within a few ns.
* Decode: static CMOS (NAND2, NOR2, NOR3, inverters), minimum length; NMOS 0.5 um, PMOS 1 um,
*   1.5 um in the NOR3's series stack.
*
* Junctions by the kit's rule (z1=0.34u outer, z2=0.38u inner diffusion; see kp_gm).
*
.subckt kp_rfsw ip in op on g1p g1n g2p g2n th1 th2 ten sw rfon pchk vdd vss
* enb = nand(rfon, ten)
XNA1 enb rfon vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA2 enb ten vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA3 enb rfon na vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNA4 na ten vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* swb = not sw, pchkb = not pchk
XIS1 swb sw vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIS2 swb sw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP1 pchkb pchk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP2 pchkb pchk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ga = nor(enb, sw): in -> det 1
XGA1 ga1 enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGA2 ga sw ga1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGA3 ga enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGA4 ga sw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gb = nor(enb, swb): in -> det 2
XGB1 gb1 enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGB2 gb swb gb1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGB3 gb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGB4 gb swb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gc = nor3(enb, sw, pchk): out -> det 2
XGC1 gc1 enb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XGC2 gc2 sw gc1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XGC3 gc pchk gc2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XGC4 gc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGC5 gc sw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGC6 gc pchk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gd = nor3(enb, swb, pchk): out -> det 1
XGD1 gd1 enb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XGD2 gd2 swb gd1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XGD3 gd pchk gd2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XGD4 gd enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD5 gd swb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGD6 gd pchk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* th2 = nor3(enb, sw, pchkb): I_th into det 2 ; th1 = nor3(enb, swb, pchkb): into det 1
XT21 t21 enb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XT22 t22 sw t21 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XT23 th2 pchkb t22 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XT24 th2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT25 th2 sw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT26 th2 pchkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT11 t11 enb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XT12 t12 swb t11 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XT13 th1 pchkb t12 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XT14 th1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT15 th1 swb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT16 th1 pchkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* RF switches (separate instances: each its own mismatch draw)
XSI1P ip ga g1p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSI1N in ga g1n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSI2P ip gb g2p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSI2N in gb g2n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSO2P op gc g2p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSO2N on gc g2n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSO1P op gd g1p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSO1N on gd g1n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends kp_rfsw
