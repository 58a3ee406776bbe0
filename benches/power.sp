kunpass power bench: supply power at the highest loss code
* Code 7, no input, ports 50 ohm a side. The bias is taken from a transient
* (a failed operating point can pass silently; signoff notes): 10 ns, and the
* mean of vdd * i(vdd) over the last 5 ns. The reference current's source
* hangs from vdd, so its 50 uA is in the figure.
.include $ROOT/spice/kp_core.spice
.include $ROOT/spice/kp_top.spice
.include $ROOT/spice/kp_sense.spice
.include $ROOT/spice/kp_res.spice
.include $ROOT/spice/kp_buf.spice
xdut inp inn outp outn b0 b1 b2 iref 0 0 0 0 0 0 cmp vdd 0 kp_top
vdd vdd 0 {vdd}
iref vdd iref 50u
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
rsp inp 0 50
rsn inn 0 50
rlp outp 0 50
rln outn 0 50
.control
set num_threads=1
tran 2p 10n
let p = -v(vdd)*i(vdd)
meas tran pavg avg p from=5n to=10n
let pmw = pavg*1e3
echo "pdc_mw = $&pmw"
.endc
.end
