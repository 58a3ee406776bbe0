kunpass model, block bench 4: the sensing chain idle, as the filter's pins see it
* kp_sense with its controls low (ten low, as in every row of the specification), its pins
* driven in the odd mode from ideal sources: the input pins by +-0.5 V with the output pins at
* AC ground, then the output pins with the input pins at AC ground. The per-side admittance is
* the pin's current over its 0.5 V: y_in = -i(vip) / 0.5 at inp, y_out = -i(vop) / 0.5 at
* outp. The model adds y_in in shunt at its input node and y_out at its output node (the taps'
* coupling capacitors in series with the path nodes: <= 10 fF a side).
* Out: sense_yin.data and sense_yout.data (10 MHz to 20 GHz, the buffer bench's grid).
.include model_env.spice
.param ain=1 aout=0
vdd vdd 0 {vdd}
xs inp inn outp outn 0 0 0 0 0 0 cmp vdd 0 kp_sense
vip inp 0 dc 0 ac {0.5*ain}
vin inn 0 dc 0 ac {-0.5*ain}
vop outp 0 dc 0 ac {0.5*aout}
von outn 0 dc 0 ac {-0.5*aout}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
ac lin 2000 10meg 20g
let y_in = -i(vip) / 0.5
wrdata sense_yin.data y_in
alterparam ain=0
alterparam aout=1
reset
ac lin 2000 10meg 20g
let y_out = -i(vop) / 0.5
wrdata sense_yout.data y_out
echo "sense: written"
.endc
.end
