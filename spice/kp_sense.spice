* kp_sense: the sensing chain of tune mode, taps, swap, two gain stages and detectors, comparator, biases (architecture, "Beyond the specification", part 2; design notes: docs/sense-chain.md)
*   inp inn      the filter's input pins (DC 0, AC-coupled outside)
*   outp outn    the filter's output pins (DC 0)
*   ten          tune enable: biases, gain stages, detectors and preamp on (1) / everything off (0)
*   sw           the swap: 0 in -> stage and detector 1, out -> 2; 1 the other way round
*   rfon         RF switches closed (with ten)
*   pchk         pilot check: out path open, I_th into the detector that would be on it
*   az           offset storage (1), its falling edge stores phase A
*   lclk         latch clock, rising edge decides
*   cmp          1: |Vout| / |Vin| above the designed ratio (-1.12 dB, kp_tap); in a pilot check: no pilot
* Control inputs are logic levels 0 / vdd from the loop (kp_tune); cmp is 0 / vdd. The designed
* ratio sits in kp_tap, ahead of the swap, which cancels the gain stages', the detectors' and the
* preamp's static terms and leaves it alone (design review T1).
.subckt kp_sense inp inn outp outn ten sw rfon pchk az lclk cmp vdd vss
xbias ten vb vbn vcm vcl vq vdd vss kp_sbias
xtap inp inn outp outn ip in op on vss kp_tap
xsw ip in op on g1p g1n g2p g2n th1 th2 ten sw rfon pchk vdd vss kp_rfsw
xa1 g1p g1n h1p h1n vq vdd vss kp_rfamp
xa2 g2p g2n h2p h2n vq vdd vss kp_rfamp
xd1 h1p h1n d1 th1 ten vb vbn vdd vss kp_det
xd2 h2p h2n d2 th2 ten vb vbn vdd vss kp_det
xcmp d1 d2 az lclk cmp ten vcm vcl vbn vdd vss kp_cmp
.ends kp_sense
