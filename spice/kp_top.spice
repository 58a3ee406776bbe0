* kp_top: kunpass, the whole filter: the core, the two resonator ladders
* (outside the core) and the output buffer.
*   inp inn     input, differential 100 ohm (50 ohm a side), AC-coupled
*   outp outn   output, 50 ohm a side, AC-coupled on chip
*   b0 b1 b2    loss code = 4 b2 + 2 b1 + b0, driven 0 / vdd
*   iref        50 uA from a bench source tied to vdd
.subckt kp_top inp inn outp outn b0 b1 b2 iref vdd vss
xcore inp inn r1p r1n r2p r2n b0 b1 b2 iref vbn vbc vdd vss kp_core
* the resonators' midpoints go to vdd: the odd mode's virtual ground, and
* the path of the pairs' drain current
xr1 r1p r1n vdd kp_res1
xr2 r2p r2n vdd kp_res2
xbuf r2p r2n outp outn vbn vbc vdd vss kp_buf
.ends kp_top
