kunpass sense_supply bench: the tune-mode chain's supply and pin load
* kp_sense alone, from {vdd}; benches/sense_supply.py sets .param ain (the pilot's true amplitude
* at the input pins at the corner, a side: benches/pilot.py, design review T12) and rdb (the
* designed ratio + 0.1 dB), and checks every measure. Three runs in one deck:
* 1. Idle (ten low, every control input low): a 1 us transient from the operating point, the
*    mean supply current over its last 500 ns (a transient, not .op: a failed operating point
*    would pass silently). Row: <= 1 uA (architecture, part 2).
* 2. Pin load at 5.80 GHz, the chain idle (ten low) and tuning (ten high, sw=0, az=1): each
*    pin's capacitance Im(Y)/omega and conductance Re(Y), the pins driven differentially
*    (inp/inn, then outp/outn). Row: <= 10 fF a side (the largest of the four figures).
* 3. Tuning: ten rises at 0, then the loop's first decision after it (16 clocks of bias
*    wake-up with sw=0 and az=1, az=0 for a clock, sw=1 for 8 clocks, lclk=1 for a clock;
*    20 ns a clock) with the pilot at the pins (ain a side at the input, the ratio rdb at the
*    output, 0.1 dB above the designed ratio): the mean supply power over the 680 ns
*    (row: <= 1 mW), and the decision: cmp must read 1 (out larger) at 679 ns, the bench's
*    check that the chain wakes up within the loop's 16 clocks (sense_wake_ok = 1).
* The chain's leaf cells (kp_rfamp too) come with signoff's netlist (benches/sense_run.py).
.include $ROOT/spice/kp_sbias.spice
.include $ROOT/spice/kp_tap.spice
.include $ROOT/spice/kp_rfsw.spice
.include $ROOT/spice/kp_det.spice
.include $ROOT/spice/kp_cmp.spice
.include $ROOT/spice/kp_sense.spice
.param ain=0.023
.param rdb=-0.9
.param aout={ain*pow(10, rdb/20)}
.csparam vddv={vdd}
.csparam ain={ain}
.csparam aout={aout}
vdd vdd 0 {vdd}
vip inp 0 dc 0 ac 1 sin(0 {ain} 5.8g)
vin inn 0 dc 0 ac -1 sin(0 {-ain} 5.8g)
vop outp 0 dc 0 ac 0 sin(0 {aout} 5.8g 0 0 90)
von outn 0 dc 0 ac 0 sin(0 {-aout} 5.8g 0 0 90)
vten ten 0 0
vrf rfon 0 0
vpc pchk 0 0
vsw sw 0 0
vaz az 0 0
vlk lclk 0 0
xdut inp inn outp outn ten sw rfon pchk az lclk cmp vdd 0 kp_sense
.options method=trap reltol=1e-3
.control
set num_threads=1
* 1. idle
alter vip sin = [ 0 0 5.8g ]
alter vin sin = [ 0 0 5.8g ]
alter vop sin = [ 0 0 5.8g ]
alter von sin = [ 0 0 5.8g ]
tran 1n 1u
meas tran idle_i avg i(vdd) from=500n to=1u
let idle_ua = -1e6*idle_i
echo "sense_idle_ua = $&idle_ua"
* 2. pin load, idle then tuning (omega = 2 pi 5.8 GHz = 3.64425e10; each figure kept in a
*    control variable, since each ac run opens a plot of its own)
ac lin 1 5.8g 5.8g
let c = 1e15*imag(-i(vip))/3.64425e10
let g = 1e3*real(-i(vip))
set cin0 = $&c
set gin0 = $&g
alter vip acmag=0
alter vin acmag=0
alter vop acmag=1
alter von acmag=1
ac lin 1 5.8g 5.8g
let c = 1e15*imag(-i(vop))/3.64425e10
let g = 1e3*real(-i(vop))
set cout0 = $&c
set gout0 = $&g
alter vten dc = $&vddv
alter vrf dc = $&vddv
alter vaz dc = $&vddv
ac lin 1 5.8g 5.8g
let c = 1e15*imag(-i(vop))/3.64425e10
let g = 1e3*real(-i(vop))
set cout1 = $&c
set gout1 = $&g
alter vop acmag=0
alter von acmag=0
alter vip acmag=1
alter vin acmag=1
ac lin 1 5.8g 5.8g
let c = 1e15*imag(-i(vip))/3.64425e10
let g = 1e3*real(-i(vip))
set cin1 = $&c
set gin1 = $&g
echo "sense_pin_in_idle_ff = $cin0"
echo "sense_pin_out_idle_ff = $cout0"
echo "sense_pin_in_tune_ff = $cin1"
echo "sense_pin_out_tune_ff = $cout1"
echo "sense_pin_in_idle_ms = $gin0"
echo "sense_pin_out_idle_ms = $gout0"
echo "sense_pin_in_tune_ms = $gin1"
echo "sense_pin_out_tune_ms = $gout1"
let cmax = $cin0
if $cout0 > cmax
  let cmax = $cout0
end
if $cin1 > cmax
  let cmax = $cin1
end
if $cout1 > cmax
  let cmax = $cout1
end
echo "sense_pin_load_ff = $&cmax"
* 3. the first decision after ten rises
alter @vten[pwl] = [ 0 0 0.1n $&vddv ]
alter @vrf[pwl] = [ 0 0 0.1n $&vddv ]
alter @vaz[pwl] = [ 0 0 0.1n $&vddv 480n $&vddv 480.1n 0 ]
alter @vsw[pwl] = [ 0 0 500n 0 500.1n $&vddv ]
alter @vlk[pwl] = [ 0 0 660n 0 660.1n $&vddv ]
alter vip sin = [ 0 $&ain 5.8g ]
alter vin sin = [ 0 -$&ain 5.8g ]
alter vop sin = [ 0 $&aout 5.8g 0 0 90 ]
alter von sin = [ 0 -$&aout 5.8g 0 0 90 ]
tran 30p 680n 0 30p
meas tran tune_i avg i(vdd) from=0 to=680n
meas tran cmp_end find v(cmp) at=679n
let tune_mw = -1e3*tune_i*$&vddv
echo "sense_tune_mw = $&tune_mw"
let ok = 0
let half = vddv/2
if cmp_end > half
  let ok = 1
end
echo "sense_wake_ok = $&ok"
.endc
.end
