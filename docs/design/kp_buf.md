# kp_buf: kunpass output buffer, IHP SG13G2, 1.2 V

The design note of `spice/kp_buf.spice` (moved from the netlist's header; the sizes' short reasons stay beside the devices).

R_T across r2p-r2n terminates the second resonator (the load the filter is
synthesised for); two NMOS source followers read r2 and drive 50 ohm a side
through on-chip MIM DC blocks. inp/inn sit at vdd in DC (the resonator
ladder shorts them to vdd), so R_T and the bleeds carry no DC.

Half circuit: inp -> 50 ohm stopper -> follower gate; follower source (sp)
-> cascode sink of 3.2 mA; sp -> 4.5 pF DC block -> outp.
  gain into 50 ohm  gm*R/(1+(gm+gmb)*R) ~ 0.51 (-5.9 dB at tt), with
  gm+gmb ~33 mS. The buffer's gain is the filter's top-code gain margin at
  ff (gain_top >= -1 dB, where the pairs are weakest): 2.5 mA a side gave
  -6.9 dB and gain_top -1.39 dB at ff; 3.2 mA gives -5.9 dB for 1.4 mA more
  (power at code 7 stays near 8 mW against the 20 mW limit).
  Zout ~ 35 to 40 ohm; |S22| in band -10.2 dB at tt, -9.9 dB at ss, at the
  edge of the -10 dB design target (docs/review.md).

Input conductance (design review L3): a follower whose source load is
capacitive shows a negative input conductance,
  Re Yin = w*Cgs*(Gs*w*Cgs - Bs*gm) / |gm + jwCgs + Ys|^2,
negative wherever the load's phase Bs/Gs exceeds w/wT. Two regions:
 - above ~3 GHz the sink's drain and overlap capacitance make the load
   capacitive (bare follower: -0.2 mS at 5.8 GHz, -1 mS at 20 GHz); the
   stopper adds Rg*(w*Cin)^2 and makes it positive (+2.2 mS at 15 GHz);
 - below ~3 GHz the DC block in series with 50 ohm is the capacitive load:
   follower and stopper alone read -0.1 uS at 10 MHz and -50 uS near 1 GHz.
   A stopper would need kilohms there, which kills the 5.8 GHz gain, and no
   source resistance makes a DC-blocked load resistive, so a 10 kohm bleed
   from each input to vdd (no DC: both ends at vdd) covers it, with 2x
   margin, and damps the common mode, which R_T leaves undamped.

Bias (shared convention with kp_mirror): vbn-gated devices of L = 1 um carry
2.5 uA per um of W (kp_mirror's reference: 20u/1u in 1 um fingers, at
50 uA): bottom 1280u/1u in 1 um fingers = 3.2 mA. Finger width shifts the
threshold in this kit, so the sinks keep the reference's 1 um finger.
Headroom at ss (1.08 V, -40 C): sp must hold VDSAT + 50 mV for both sink
devices; with kp_mirror's vbn and vbc both keep >= 57 mV (blk_buf, ss).

MOS junctions given explicitly, as drawn; the follower and cascode put sp
on the inner strips, the smaller diffusion.
