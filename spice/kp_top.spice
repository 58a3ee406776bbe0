* kp_top: kunpass, the whole filter: the core, the two resonator ladders
* (outside the core), the output buffer, and the tune mode's sensing chain.
*   inp inn     input, differential 100 ohm (50 ohm a side), AC-coupled
*   outp outn   output, 50 ohm a side, AC-coupled on chip
*   b0 b1 b2    loss code = 4 b2 + 2 b1 + b0, driven 0 / vdd (by hand, or by the
*               loop kp_tune in tune mode: it passes b0..b2 through with auto low)
*   iref        50 uA from a bench source tied to vdd
*   ten sw rfon pchk az lclk
*               the sensing chain's controls from kp_tune, 0 / vdd; all low (ten low:
*               the chain off, <= 1 uA) in every row of the specification
*   cmp         the chain's decision to kp_tune, 0 / vdd
* The sensing chain (kp_sense) hangs on the input pins and the output pins: its
* coupling capacitors are part of C_in and of the output node (architecture,
* "Beyond the specification", part 2: <= 10 fF a side).
.subckt kp_top inp inn outp outn b0 b1 b2 iref ten sw rfon pchk az lclk cmp vdd vss
xcore inp inn r1p r1n r2p r2n b0 b1 b2 iref vbn vbc vdd vss kp_core
* the resonators' midpoints go to vdd: the odd mode's virtual ground, and
* the path of the pairs' drain current
xr1 r1p r1n vdd kp_res1
xr2 r2p r2n vdd kp_res2
xbuf r2p r2n outp outn vbn vbc vdd vss kp_buf
xsense inp inn outp outn ten sw rfon pchk az lclk cmp vdd vss kp_sense
.ends kp_top
