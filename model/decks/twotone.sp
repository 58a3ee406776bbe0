kunpass model, transistor side: a two-tone transient of the whole filter
* kp_top with the extracted core at the code and tones that the bench writes
* in twotone_param.spice (the 0 dB code; f1, f2 on a grid of df so that the
* window of 1/df holds whole periods of every tone and product). Source:
* differential, 50 ohm a side, each tone of peak vt a side; loads 50 ohm a
* side. Writes v(outp) - v(outn) over the whole run to twotone.data; the
* bench takes the tones and the third-order products by DFT over the last
* 1/df.
.include model_env.spice
.include twotone_param.spice
xdut inp inn outp outn b0 b1 b2 iref 0 0 0 0 0 0 cmp vdd 0 kp_top
vdd vdd 0 {vdd}
iref vdd iref 50u
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}
vs1 src_p x1 dc 0 sin(0 {vt} {f1})
vs2 x1 0 dc 0 sin(0 {vt} {f2})
esn src_n 0 src_p 0 -1
rsp src_p inp 50
rsn src_n inn 50
rlp outp 0 50
rln outn 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(outp) v(outn)
tran $&tstep_c $&tstop_c 0 $&tstep_c
let vod = v(outp) - v(outn)
linearize vod
wrdata twotone.data vod
echo "twotone: written"
.endc
.end
