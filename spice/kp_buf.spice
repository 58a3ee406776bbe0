* kp_buf: kunpass output buffer, IHP SG13G2, 1.2 V
* design note: docs/design/kp_buf.md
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

* Device form: the one layout/kp_buf.py draws and Magic's extraction gives back.
* The followers and cascodes are written finger by finger (one instance a
* finger, no m), as kp_gm writes its pair: the kit's model of one ng=N
* instance is not its N fingers. The drawn pieces have two fingers each with
* sp on the shared inner strip, so a finger's sp side is half a 0.38 um strip
* and its other side a whole 0.34 um end strip: junctions below as Magic
* extracts them. Sizes and currents are those of the ng=12/ng=30 form.
* Electrical change of that form (benches/buf_gain.py: 50 ohm drive, tt;
* ss, ff alike): gain into 50 ohm -5.92 dB in ng form, -6.26 dB finger by
* finger; C_in a side 116 fF, 154 fF. The drawn buffer as extracted (post-
* layout model, Magic's wiring): -6.21 dB, 138 fF. r2 (kp_res2) was sized
* for the ng form's C_in. The filter's sp bench, nominal, against the ng
* form (f0_min 5.770 GHz at tt, gain_top +0.07 dB at ff): with this
* schematic f0_min 5.693 GHz and gain_top -1.65 dB (both rows missed); with
* the extracted buffer 5.721 GHz and -0.88 dB. Re-centring r2 follows the
* drawn buffer.

* followers 132u/0.13u, 12 fingers of 11 um: gm+gmb ~33 mS at 3.2 mA; the
* width scaled about with the current from the first cut (88u at 2.5 mA), so
* VGS and the sinks' headroom stay. Wide fingers lower the
* threshold (narrow-width effect): +35 mV of sp at ss against 2 um fingers,
* at no cost in Cgs. Minimum L keeps Cgs down: C_in is about a quarter of
* r2's C, counted in r2's sizing (kp_res2; see above). The gate's own poly
* resistance (~5 ohm, contacted both ends) adds to the stopper.
XMFP00 vdd gp sp vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFP01 vdd gp sp vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFP02 vdd gp sp vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFP03 vdd gp sp vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFP04 vdd gp sp vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFP05 vdd gp sp vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFP06 vdd gp sp vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFP07 vdd gp sp vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFP08 vdd gp sp vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFP09 vdd gp sp vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFP10 vdd gp sp vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFP11 vdd gp sp vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFN00 vdd gn sn vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFN01 vdd gn sn vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFN02 vdd gn sn vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFN03 vdd gn sn vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFN04 vdd gn sn vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFN05 vdd gn sn vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFN06 vdd gn sn vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFN07 vdd gn sn vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFN08 vdd gn sn vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFN09 vdd gn sn vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFN10 vdd gn sn vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u
XMFN11 vdd gn sn vss sg13_lv_nmos w=11u l=0.13u ng=1 ad=3.74p as=2.09p pd=22.68u ps=11.38u

* cascodes 640u/0.5u, 30 fingers of 21.33 um: L = 0.5 um has the lowest
* threshold of the kit's lengths (reverse short-channel) and wide fingers
* lower it further, so VGS ~ vbn + 0.06 V at every corner and the bottom
* device sits at VDS ~0.19 V. Its drain junction and gate overlap (~0.4 fF
* per um, to vbc) are most of sp's capacitance and set S22 at the band's
* top: at 2.5 mA, 600u in 12 um fingers gave -8.5 dB there and 500u in
* 21 um fingers -11.2 dB (ss); 640u keeps the 21 um fingers at 3.2 mA.
XMCP00 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP01 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP02 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP03 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP04 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP05 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP06 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP07 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP08 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP09 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP10 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP11 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP12 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP13 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP14 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP15 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP16 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP17 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP18 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP19 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP20 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP21 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP22 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP23 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP24 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP25 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP26 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP27 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP28 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCP29 sp vbc cp vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN00 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN01 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN02 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN03 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN04 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN05 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN06 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN07 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN08 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN09 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN10 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN11 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN12 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN13 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN14 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN15 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN16 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN17 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN18 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN19 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN20 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN21 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN22 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN23 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN24 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN25 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN26 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN27 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN28 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u
XMCN29 sn vbc cn vss sg13_lv_nmos w=21.33u l=0.5u ng=1 ad=4.0527p as=7.2522p pd=21.71u ps=43.34u

* bottom sinks 1280u/1u in 1280 fingers of 1 um: the unit of kp_mirror's
* reference (20u/1u in 1 um fingers), so 3.2 mA at 2.5 uA/um. The finger
* width must match the reference's: in this kit the threshold moves with
* finger width, and 1000u in 20 um fingers drew 9.2 mA for both sides from
* kp_mirror's vbn, where 5 mA was meant (docs/failures.md). Written as one
* instance (they carry DC and load only cp/cn, behind the cascode); drawn as
* 32 rows of 40 fingers, drains on the inner strips, junctions as drawn.
XMBP  cp vbn vss vss sg13_lv_nmos w=1280u l=1u ng=1280
+ ad=243.2p as=252.8p pd=1766.4u ps=1849.6u
XMBN  cn vbn vss vss sg13_lv_nmos w=1280u l=1u ng=1280
+ ad=243.2p as=252.8p pd=1766.4u ps=1849.6u

* DC blocks, cap_cmim 55u x 55u: 4.55 pF typical, 4.09 pF at the low MIM
* corner (>= 4 pF); -j6 ohm at 5.8 GHz in series with Zout.
XCBP  sp outp cap_cmim w=55u l=55u
XCBN  sn outn cap_cmim w=55u l=55u

.ends kp_buf
