sp_passive: passive 4-port network with known narrow reflection peaks, for the sp post script
* The sp bench's port layout and output: port 1 inp, 2 inn, 3 outp, 4 outn, 50 ohm each;
* one file sp_code{c}.data a code, wrdata of S_1_1 .. S_4_4 at 15 digits.
*
* A symmetric differential 2-pole bandpass near 5.8 GHz (Butterworth, 0.8 GHz design BW):
* two shunt LC resonators across the pair, coupled by series capacitors, behind a 3 dB
* differential pi pad at each port. Across each differential port a high-Q series RLC trap
* gives one narrow reflection peak, both off the 10 MHz grid: |Sdd11| near 13.3737 GHz and
* |Sdd22| near 16.1803 GHz. The pads keep |Sdd11| and |Sdd22| below -5 dB more than 300 MHz
* from a trap, so the peak over the sweep is the trap's. Per loss code c the resonators' loss
* resistor is rr0 + c*rr_step and their capacitor cr + c*cr_step: f0, BW and gain move a little.
* The test evaluates the same network from these .param values: keep them plain numbers.

.param code=0
* coupling: J-inverters of a 1 pF (differential half) resonator, FBW 0.138, g1 = g2 = 1.414
.param c01=255e-15
.param c12=97.5e-15
* resonator: 0.753 nH a side to the grounded centre tap; 346 fF across the pair is 1 pF at the
* half circuit less what C01 and C12 add; loss 2 kohm (Q ~36) at code 0 to 9 kohm at code 7
.param lh=0.753e-9
.param cr=346e-15
.param cr_step=1e-15
.param rr0=2e3
.param rr_step=1e3
* pad: 3 dB matched to 100 ohm differential (585 ohm across, 17.6 ohm in each line)
.param rp=585
.param rs=17.6
* traps: series R L C across the port; narrow since L is large against the ~50 ohm it sees
.param rt1=0.2
.param lt1=400e-9
.param ft1=13.3737e9
.param rt2=0.5
.param lt2=250e-9
.param ft2=16.1803e9
.param twopi=6.283185307179586

v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50

* trap across port 1
rt1 inp t1a {rt1}
lt1 t1a t1b {lt1}
ct1 t1b inn {1/(twopi*twopi*ft1*ft1*lt1)}
* pad 1
rp1a inp inn {rp}
rs1p inp a1p {rs}
rs1n inn a1n {rs}
rp1b a1p a1n {rp}
* coupling into resonator 1
c01p a1p r1p {c01}
c01n a1n r1n {c01}
* resonator 1: centre-tapped inductor, capacitor and loss across the pair
lr1p r1p 0 {lh}
lr1n r1n 0 {lh}
cr1 r1p r1n {cr+code*cr_step}
rr1 r1p r1n {rr0+code*rr_step}
* coupling r1 to r2
c12p r1p r2p {c12}
c12n r1n r2n {c12}
* resonator 2, equal to resonator 1
lr2p r2p 0 {lh}
lr2n r2n 0 {lh}
cr2 r2p r2n {cr+code*cr_step}
rr2 r2p r2n {rr0+code*rr_step}
* coupling out, equal to C01
c23p r2p a2p {c01}
c23n r2n a2n {c01}
* pad 2
rp2b a2p a2n {rp}
rs2p a2p outp {rs}
rs2n a2n outn {rs}
rp2a outp outn {rp}
* trap across port 2
rt2 outp t2a {rt2}
lt2 t2a t2b {lt2}
ct2 t2b outn {1/(twopi*twopi*ft2*ft2*lt2)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  sp lin 2000 10meg 20g
  set datafile = sp_code{$c}.data
  wrdata $datafile S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
end
.endc

.end
