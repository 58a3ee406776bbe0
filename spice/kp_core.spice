* kp_core: the drawn core of kunpass (architecture, "Blocks and ports"):
* the two negative-gm cells, the tail-current DAC, the bias mirror and the
* J-inverter capacitors. Until it is drawn it is this schematic; benches
* .include it, and list its four leaf blocks as cells.
*   inp inn     differential input, 50 ohm a side, no DC (C01 blocks it)
*   r1p r1n     resonator 1 ends (the ladder outside holds them at vdd)
*   r2p r2n     resonator 2 ends
*   b0 b1 b2    loss code, driven 0 / vdd
*   iref        bias current in, 50 uA from a source tied to vdd
*   vbn vbc     bias out, for the output buffer's sinks
* Inside, vbd (the reference's own gate and the DAC's switches) is apart from vbn (the base
* sinks, the buffer's sinks and the vbc generator): kp_mirror says why (design review E2).
.subckt kp_core inp inn r1p r1n r2p r2n b0 b1 b2 iref vbn vbc vdd vss
xjinv inp inn r1p r1n r2p r2n kp_jinv
xgm1 r1p r1n tail1 vbn vbc vss kp_gm
xgm2 r2p r2n tail2 vbn vbc vss kp_gm
xdac tail1 tail2 b0 b1 b2 vbd vbc vdd vss kp_dac
xmir iref vbn vbd vbc vdd vss kp_mirror
.ends kp_core
