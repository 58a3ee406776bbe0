kunpass model, block bench 3: R_T and the buffer as a two-port, with its noise
* kp_buf (R_T, bleeds, stoppers, followers, sinks, DC blocks) biased as in
* the filter, from the extracted core's vbn and vbc (its inputs and
* resonator pins at vdd).
*   E: four 50 ohm ports, 1 inp and 2 inn (against vdd, where the ladder
*      holds them), 3 outp and 4 outn; the model turns S into Sdd and Y.
*   F: input noise: a differential current of 1 A into the inputs (held at
*      vdd by 1 H), outputs into noiseless 50 ohm (VCCS); inoise_spectrum is
*      the buffer's differential noise current at its input (R_T, bleeds,
*      what the followers reflect).
*   G: output noise with the inputs at AC ground: onoise_spectrum across the
*      noiseless 50 ohm loads.
* Out: buf_sp.data (10 MHz to 20 GHz), buf_noise_in.data, buf_noise_out.data.
.include model_env.spice
vdd vdd 0 {vdd}
* E
iref_e vdd iref_e 50u
xce 0 0 vdd vdd vdd vdd 0 0 0 iref_e vbn_e vbc_e vdd 0 kp_core
xbe bip bin outp outn vbn_e vbc_e vdd 0 kp_buf
vp1 bip vdd dc 0 ac 1 portnum 1 z0 50
vp2 bin vdd dc 0 ac 1 portnum 2 z0 50
vp3 outp 0 dc 0 ac 1 portnum 3 z0 50
vp4 outn 0 dc 0 ac 1 portnum 4 z0 50
* F
iref_f vdd iref_f 50u
xcf 0 0 vdd vdd vdd vdd 0 0 0 iref_f vbn_f vbc_f vdd 0 kp_core
xbf fip fin fop fon vbn_f vbc_f vdd 0 kp_buf
lf1 vdd fip 1
lf2 vdd fin 1
if fin fip dc 0 ac 1
gfp fop 0 fop 0 20m
gfn fon 0 fon 0 20m
* G
iref_g vdd iref_g 50u
xcg 0 0 vdd vdd vdd vdd 0 0 0 iref_g vbn_g vbc_g vdd 0 kp_core
xbg vdd vdd gop gon vbn_g vbc_g vdd 0 kp_buf
ig gon gop dc 0 ac 1
ggp gop 0 gop 0 20m
ggn gon 0 gon 0 20m
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
sp lin 2000 10meg 20g
wrdata buf_sp.data S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
noise v(fip, fin) if lin 41 4g 8g
setplot previous
wrdata buf_noise_in.data inoise_spectrum
noise v(gop, gon) ig lin 41 4g 8g
setplot previous
wrdata buf_noise_out.data onoise_spectrum
echo "buf: written"
.endc
.end
