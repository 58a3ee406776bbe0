* kp_buf: kunpass output buffer, IHP SG13G2, 1.2 V
*
* R_T across r2p-r2n terminates the second resonator (the load the filter is
* synthesised for); two NMOS source followers read r2 and drive 50 ohm a side
* through on-chip MIM DC blocks. inp/inn sit at vdd in DC (the resonator
* ladder shorts them to vdd), so R_T and the bleeds carry no DC.
*
* Half circuit: inp -> 50 ohm stopper -> follower gate; follower source (sp)
* -> cascode sink of 3.2 mA; sp -> 4.5 pF DC block -> outp.
*   gain into 50 ohm  gm*R/(1+(gm+gmb)*R) ~ 0.51 (-5.9 dB at tt), with
*   gm+gmb ~33 mS. The buffer's gain is the filter's top-code gain margin at
*   ff (gain_top >= -1 dB, where the pairs are weakest): 2.5 mA a side gave
*   -6.9 dB and gain_top -1.39 dB at ff; 3.2 mA gives -5.9 dB for 1.4 mA more
*   (power at code 7 stays near 8 mW against the 20 mW limit).
*   Zout ~ 35 to 40 ohm; |S22| in band -10.2 dB at tt, -9.9 dB at ss, at the
*   edge of the -10 dB design target (docs/review.md).
*
* Input conductance (design review L3): a follower whose source load is
* capacitive shows a negative input conductance,
*   Re Yin = w*Cgs*(Gs*w*Cgs - Bs*gm) / |gm + jwCgs + Ys|^2,
* negative wherever the load's phase Bs/Gs exceeds w/wT. Two regions:
*  - above ~3 GHz the sink's drain and overlap capacitance make the load
*    capacitive (bare follower: -0.2 mS at 5.8 GHz, -1 mS at 20 GHz); the
*    stopper adds Rg*(w*Cin)^2 and makes it positive (+2.2 mS at 15 GHz);
*  - below ~3 GHz the DC block in series with 50 ohm is the capacitive load:
*    follower and stopper alone read -0.1 uS at 10 MHz and -50 uS near 1 GHz.
*    A stopper would need kilohms there, which kills the 5.8 GHz gain, and no
*    source resistance makes a DC-blocked load resistive, so a 10 kohm bleed
*    from each input to vdd (no DC: both ends at vdd) covers it, with 2x
*    margin, and damps the common mode, which R_T leaves undamped.
*
* Bias (shared convention with kp_mirror): vbn-gated devices of L = 1 um carry
* 2.5 uA per um of W (kp_mirror's reference: 20u/1u in 1 um fingers, at
* 50 uA): bottom 1280u/1u in 1 um fingers = 3.2 mA. Finger width shifts the
* threshold in this kit, so the sinks keep the reference's 1 um finger.
* Headroom at ss (1.08 V, -40 C): sp must hold VDSAT + 50 mV for both sink
* devices; with kp_mirror's vbn and vbc both keep >= 57 mV (blk_buf, ss).
*
* MOS junctions given explicitly (kit formulas, even finger counts); the
* follower and cascode put sp on the inner strips, the smaller diffusion.

.subckt kp_buf inp inn outp outn vbn vbc vdd vss

* R_T: 1040 ohm differential (520 ohm a side), the synthesis load of r2.
* rppd 260 ohm/sq, 2 um wide: wide enough for matching, ~1 fF to substrate.
XRT   inp inn vss rppd w=2u l=7.78u b=0

* bleeds, 10 kohm each input to vdd: positive input conductance below ~3 GHz
* (see above); they add 0.1 mS a side at f0, counted in the buffer's G_in.
XRBP  inp vdd vss rppd w=0.5u l=19.6u b=0
XRBN  inn vdd vss rppd w=0.5u l=19.6u b=0

* gate stoppers, 50 ohm: Re Zin of the bare follower is ~ -40 ohm at
* 5.8 GHz and ~ -15 ohm at 20 GHz; 50 ohm makes it positive above ~3 GHz at
* a cost of ~0.15 mS at f0 (100 ohm would add ~0.5 mS to r2's loss).
XRGP  inp gp vss rppd w=6u l=0.9u b=0
XRGN  inn gn vss rppd w=6u l=0.9u b=0

* followers 132u/0.13u, 12 fingers of 11 um: gm+gmb ~33 mS at 3.2 mA; the
* width scaled about with the current from the first cut (88u at 2.5 mA), so
* VGS and the sinks' headroom stay. Wide fingers lower the
* threshold (narrow-width effect): +35 mV of sp at ss against 2 um fingers,
* at no cost in Cgs. Minimum L keeps Cgs down: C_in ~115 fF, about 20 % of
* r2's C, counted in r2's sizing (kp_res2). The gate's own poly resistance
* (~5 ohm, contacted both ends) adds to the stopper.
XMFP  vdd gp sp vss sg13_lv_nmos w=132u l=0.13u ng=12
+ ad=28.38p as=25.08p pd=159.2u ps=136.6u
XMFN  vdd gn sn vss sg13_lv_nmos w=132u l=0.13u ng=12
+ ad=28.38p as=25.08p pd=159.2u ps=136.6u

* cascodes 640u/0.5u, 30 fingers of ~21 um: L = 0.5 um has the lowest
* threshold of the kit's lengths (reverse short-channel) and wide fingers
* lower it further, so VGS ~ vbn + 0.06 V at every corner and the bottom
* device sits at VDS ~0.19 V. Its drain junction and gate overlap (~0.4 fF
* per um, to vbc) are most of sp's capacitance and set S22 at the band's
* top: at 2.5 mA, 600u in 12 um fingers gave -8.5 dB there and 500u in
* 21 um fingers -11.2 dB (ss); 640u keeps the 21 um fingers at 3.2 mA.
XMCP  sp vbc cp vss sg13_lv_nmos w=640u l=0.5u ng=30
+ ad=121.6p as=128p pd=651.4u ps=694.7u
XMCN  sn vbc cn vss sg13_lv_nmos w=640u l=0.5u ng=30
+ ad=121.6p as=128p pd=651.4u ps=694.7u

* bottom sinks 1280u/1u in 1280 fingers of 1 um: the unit of kp_mirror's
* reference (20u/1u in 1 um fingers), so 3.2 mA at 2.5 uA/um. The finger
* width must match the reference's: in this kit the threshold moves with
* finger width, and 1000u in 20 um fingers drew 9.2 mA for both sides from
* kp_mirror's vbn, where 5 mA was meant (docs/failures.md).
XMBP  cp vbn vss vss sg13_lv_nmos w=1280u l=1u ng=1280
+ ad=243.2p as=243.5p pd=1766u ps=1769u
XMBN  cn vbn vss vss sg13_lv_nmos w=1280u l=1u ng=1280
+ ad=243.2p as=243.5p pd=1766u ps=1769u

* DC blocks, cap_cmim 55u x 55u: 4.55 pF typical, 4.09 pF at the low MIM
* corner (>= 4 pF); -j6 ohm at 5.8 GHz in series with Zout.
XCBP  sp outp cap_cmim w=55u l=55u
XCBN  sn outn cap_cmim w=55u l=55u

.ends kp_buf
