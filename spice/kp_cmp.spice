* kp_cmp: the sensing chain's comparator: offset storage ahead of, between and behind a
*   three-stage preamp, and a clocked StrongARM latch (design review T1, T2)
*
*   d1, d2  the two detectors' outputs (kp_det), ~0.63 V at tt
*   az      1: store. The preamp's stages' inputs a1/a2, b1/b2, c1/c2 are held at vcm
*           (~0.42 vdd), the latch's inputs l1/l2 at vcl (~0.5 vdd), so that CI, CM, CN and CO
*           take each stage's input and output offsets. Its falling edge stores phase A.
*   lclk    rising edge decides; cmp holds through lclk high and after (SR latch).
*   cmp     1: V(d1) fell from phase A to phase B more than V(d2) did, i.e. the detector that
*           moved from the in path to the out path got more signal: the out path is the
*           larger (|Vout| / |Vin| above the designed ratio). In a pilot check the out path
*           carries only I_th, so 1 means the pilot gave less than I_th: no pilot.
*
* Why storage at the preamp's inputs too (CI). The detectors' own static mismatch (~1 mV
*   between d1 and d2 at tt in a sample, a few mV at 3 sigma) is some 0.5 to 2 dB of ratio, and
*   the decision must resolve 0.01 dB (~20 uV at the detectors); the swap cancels it only if
*   nothing clips before the subtraction. Behind CI the preamp sees only what changed from
*   phase A to phase B (~2 mV per dB of ratio at tt), behind CM the second stage only what the
*   first made of it (and so on), and the latch's offset is divided by all three stages' gain.
* CI1/CI2: MIM 12.9 um square, 0.25 pF: with CF (kp_det) it sets phase A's tau (RL x 0.5 pF).
*   Its kT/C (~0.13 mV a side) is one of the decision's noise terms (bench sense_noise).
* Preamp: three stages, each an NMOS pair 10 um / 0.5 um (two 5 um fingers) at ~5 uA a side
*   (weak inversion; the longer channel for output resistance at ~0.25 V of VDS), tail 10 um
*   / 1 um on vbn (10 uA), loads RD/RE/RF rhigh 0.5 x 24.6 um (~80 kohm, ~0.4 V of drop): ~6 a
*   stage with the capacitive division into the next stage's gate. From d1 - d2 to l1 - l2
*   the chain gains ~240 at tt (l1 - l2 moves by ~0.5 V per dB of ratio; 1.3 V/dB at ss,
*   0.17 V/dB at ff): the latch's own offset (~5 to 12 mV in the first cut's samples,
*   behind a gain of ~38: up to 0.15 dB) is then within 0.009 dB at tt and ss and 0.024 dB
*   at ff (five samples a corner, bench sense). The tails' current comes from a resistor of
*   the loads' kind (kp_sbias), so the drop, and the gain, move little with the resistors'
*   corner. CM is crossed (o1 -> b2) and so is CO (r2 -> l1): with three inverting stages l1
*   then rises when a1 falls.
* CM, CN, CO: MIM 14.14 um square, 0.3 pF, against ~40 fF of the next gate: ~88 % of each
*   change passes.
* az switches: transmission gates, NMOS 1 um, PMOS 2 um (0.5 and 1 um at a1/a2, where what
*   they let go weighs most), all on az (and azb). The charge they let go at az's fall
*   largely cancels between the two kinds; what differs between the two
*   sides (their mismatch) stays in the stored phase A, behind CI as an error of phase A
*   alone: it moves the flip, by opposite amounts in the two phase orders (bench sense).
* Latch: StrongARM. Input pair XML1/XML2 8 um / 0.5 um (four 2 um fingers); clocked tail
*   4 um; cross-coupled 4 um / 0.26 um NMOS and PMOS; precharge 1 um PMOS on q1, q2, x1,
*   x2 while lclk is low. q1 falls when l1 > l2. Each of q1, q2 drives an inverter of its own, so both see
*   the same load whatever the SR latch holds (with the NAND latch on q1/q2 directly, the
*   first cut's latch favoured one side by ~5 mV, 0.055 dB, at tt without mismatch). The SR
*   latch (NOR2 pair) holds the result while the latch resets; cmp is its buffered output.
* ten low: vbn at vss (kp_sbias), the preamp carries nothing; the latch and gates are static
*   CMOS (leakage only; the loop holds lclk low in idle). With ten low the storage
*   switches stay closed whatever az is, so the stages' gates a, b, c and l sit on vcm and vcl,
*   which kp_sbias pulls to vss (design review T9: every node a DC path in every mode). Small
*   NMOS holds on those gates, the first fix, leaked unequally at ff in mismatch while tuning
*   and moved the flip up to 0.57 dB (docs/failures.md).
*
* Junctions by the kit's rule (z1=0.34u outer, z2=0.38u inner diffusion; see kp_gm).
*
.subckt kp_cmp d1 d2 az lclk cmp ten vcm vcl vbn vdd vss
* tenb = not ten, which keeps the storage switches closed while ten is low
XTI1 tenb ten vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTI2 tenb ten vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* azb = nor(az, tenb), azi = not azb: the storage switches close on az, and stay closed while
* ten is low, so every stage's gate keeps vcm (vcl), pulled to vss in idle (design review T9)
XAI1 azn az vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAI3 azb tenb azn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAI2 azb az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAI4 azb tenb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAJ1 azi azb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAJ2 azi azb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* input storage
XCI1 d1 a1 cap_cmim w=12.9u l=12.9u
XCI2 d2 a2 cap_cmim w=12.9u l=12.9u
XSA1N a1 azi vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA1P a1 azb vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA2N a2 azi vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA2P a2 azb vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* preamp stage 1
XMA1 o1 a1 pt1 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMA2 o2 a2 pt1 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMT1 pt1 vbn vss vss sg13_lv_nmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XRD1 vdd o1 vss rhigh w=0.5u l=24.6u b=0
XRD2 vdd o2 vss rhigh w=0.5u l=24.6u b=0
* interstage storage, crossed (o1 -> b2): with two inverting stages l1 then rises when a1 falls
XCM1 o1 b2 cap_cmim w=14.14u l=14.14u
XCM2 o2 b1 cap_cmim w=14.14u l=14.14u
XSB1N b1 azi vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB1P b1 azb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSB2N b2 azi vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB2P b2 azb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* preamp stage 2
XMB1 p1 b1 pt2 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMB2 p2 b2 pt2 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMT2 pt2 vbn vss vss sg13_lv_nmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XRE1 vdd p1 vss rhigh w=0.5u l=24.6u b=0
XRE2 vdd p2 vss rhigh w=0.5u l=24.6u b=0
* second interstage storage, straight (p1 -> c1): a third inverting stage makes three
* inversions, and the two crossings (o1 -> b2 here, r -> l below) keep l1 rising when a1 falls
XCN1 p1 c1 cap_cmim w=14.14u l=14.14u
XCN2 p2 c2 cap_cmim w=14.14u l=14.14u
XSC1N c1 azi vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSC1P c1 azb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSC2N c2 azi vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSC2P c2 azb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* preamp stage 3
XMC1 r1 c1 pt3 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMC2 r2 c2 pt3 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMT3 pt3 vbn vss vss sg13_lv_nmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XRF1 vdd r1 vss rhigh w=0.5u l=24.6u b=0
XRF2 vdd r2 vss rhigh w=0.5u l=24.6u b=0
* output storage, crossed (r2 -> l1)
XCO1 r2 l1 cap_cmim w=14.14u l=14.14u
XCO2 r1 l2 cap_cmim w=14.14u l=14.14u
XSL1N l1 azi vcl vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSL1P l1 azb vcl vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSL2N l2 azi vcl vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSL2P l2 azb vcl vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* StrongARM latch
XMCK tl lclk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XML1 x1 l1 tl vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XML2 x2 l2 tl vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMN1 q1 q2 x1 vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN2 q2 q1 x2 vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMQ1 q1 q2 vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMQ2 q2 q1 vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMR1 q1 lclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2 q2 lclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3 x1 lclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 x2 lclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* q1, q2 each into an inverter of its own (i1, i2): while the latch resets both are low, so
* the two outputs see the same load in every decision, whatever the SR latch holds
XI11 i1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI12 i1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI21 i2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI22 i2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* SR latch (NOR2 pair): qq = nor(i2, qb), qb = nor(i1, qq); i1 high (q1 fell) sets qq
XS1 sa i2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2 qq qb sa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3 qq i2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS4 qq qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS5 sb i1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS6 qb qq sb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS7 qb i1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS8 qb qq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output: cmp = not qb
XB1 cmp qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB2 cmp qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kp_cmp
