# kp_cmp: the sensing chain's comparator

The design note of `spice/kp_cmp.spice` (moved from the netlist's header; the sizes' short reasons stay beside the devices).

Offset storage ahead of, between and behind a three-stage preamp, and a clocked StrongARM
latch (design review T1, T2).

  d1, d2  the two detectors' outputs (kp_det), ~0.63 V at tt
  az      1: store. The preamp's stages' inputs a1/a2, b1/b2, c1/c2 are held at vcm
          (~0.42 vdd), the latch's inputs l1/l2 at vcl (~0.5 vdd), so that CI, CM, CN and CO
          take each stage's input and output offsets. Its falling edge stores phase A.
  lclk    rising edge decides; cmp holds through lclk high and after (SR latch).
  cmp     1: V(d1) fell from phase A to phase B more than V(d2) did, i.e. the detector that
          moved from the in path to the out path got more signal: the out path is the
          larger (|Vout| / |Vin| above the designed ratio). In a pilot check the out path
          carries only I_th, so 1 means the pilot gave less than I_th: no pilot.

Why storage at the preamp's inputs too (CI). The detectors' own static mismatch (~1 mV
  between d1 and d2 at tt in a sample, a few mV at 3 sigma) is some 0.5 to 2 dB of ratio, and
  the decision must resolve 0.01 dB (~20 uV at the detectors); the swap cancels it only if
  nothing clips before the subtraction. Behind CI the preamp sees only what changed from
  phase A to phase B (~2 mV per dB of ratio at tt), behind CM the second stage only what the
  first made of it (and so on), and the latch's offset is divided by all three stages' gain.
CI1/CI2: MIM 12.9 um square, 0.25 pF: with CF (kp_det) it sets phase A's tau (RL x 0.5 pF).
  Its kT/C (~0.13 mV a side) is one of the decision's noise terms (bench sense_noise).
Preamp: three stages, each an NMOS pair 10 um / 0.5 um (two 5 um fingers) at ~5 uA a side
  (weak inversion; the longer channel for output resistance at ~0.25 V of VDS), tail 10 um
  / 1 um on vbn (10 uA), loads RD/RE/RF rhigh 0.5 x 24.6 um (~80 kohm, ~0.4 V of drop): ~6 a
  stage with the capacitive division into the next stage's gate. From d1 - d2 to l1 - l2
  the chain gains ~240 at tt (l1 - l2 moves by ~0.5 V per dB of ratio; 1.3 V/dB at ss,
  0.17 V/dB at ff): the latch's own offset (~5 to 12 mV in the first cut's samples,
  behind a gain of ~38: up to 0.15 dB) is then within 0.009 dB at tt and ss and 0.024 dB
  at ff (five samples a corner, bench sense). The tails' current comes from a resistor of
  the loads' kind (kp_sbias), so the drop, and the gain, move little with the resistors'
  corner. CM is crossed (o1 -> b2) and so is CO (r2 -> l1): with three inverting stages l1
  then rises when a1 falls.
CM, CN, CO: MIM 14.14 um square, 0.3 pF, against ~40 fF of the next gate: ~88 % of each
  change passes.
az switches: transmission gates, NMOS 1 um, PMOS 2 um (0.5 and 1 um at a1/a2, where what
  they let go weighs most), all on az (and azb). The charge they let go at az's fall
  largely cancels between the two kinds; what differs between the two
  sides (their mismatch) stays in the stored phase A, behind CI as an error of phase A
  alone: it moves the flip, by opposite amounts in the two phase orders (bench sense).
Latch: StrongARM. Input pair XML1/XML2 8 um / 0.5 um (four 2 um fingers); clocked tail
  4 um; cross-coupled 4 um / 0.26 um NMOS and PMOS; precharge 1 um PMOS on q1, q2, x1,
  x2 while lclk is low. q1 falls when l1 > l2. Each of q1, q2 drives an inverter of its own, so both see
  the same load whatever the SR latch holds (with the NAND latch on q1/q2 directly, the
  first cut's latch favoured one side by ~5 mV, 0.055 dB, at tt without mismatch). The SR
  latch (NOR2 pair) holds the result while the latch resets; cmp is its buffered output.
ten low: vbn at vss (kp_sbias), the preamp carries nothing; the latch and gates are static
  CMOS (leakage only; the loop holds lclk low in idle). With ten low the storage
  switches stay closed whatever az is, so the stages' gates a, b, c and l sit on vcm and vcl,
  which kp_sbias pulls to vss (design review T9: every node a DC path in every mode). Small
  NMOS holds on those gates, the first fix, leaked unequally at ff in mismatch while tuning
  and moved the flip up to 0.57 dB (docs/failures.md).

Junctions by the kit's rule (z1=0.34u outer, z2=0.38u inner diffusion; see kp_gm).

With the HBT gain stages and detectors (docs/sense-chain.md) the latch sees far more: l1 - l2
moves by 8.8 / 6.1 / 7.5 V per dB of ratio at tt / ss / ff (the sense bench's slope, run SN1 of
docs/review.md), against the figures above, which were the MOS detectors' at 56 mV on the pins.
With ten low the storage switches stay closed (azb = nor(az, tenb)), so every stage's gate sits
on vcm or vcl, pulled to vss in kp_sbias (design review T9; docs/failures.md, "The idle holds
on kp_cmp's gates moved the flip at ff").
