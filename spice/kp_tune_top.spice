* kp_tune_top: kunpass with the tune mode's sensing chain hung on its pins: the filter
* (kp_top) and kp_sense on the input and the output pins. The tune bench (benches/tune.py)
* simulates it with the loop kp_tune in d_cosim.
*   inp inn outp outn b0 b1 b2 iref vdd vss   as kp_top (b0..b2 from the loop: it passes the
*                                             hand-set code through with auto low)
*   ten sw rfon pchk az lclk   the sensing chain's controls from kp_tune, 0 / vdd (ten low:
*                              the chain off, <= 1 uA)
*   cmp                        the chain's decision to kp_tune, 0 / vdd
* The specification's rows run kp_top without the chain: attached and idle, it made |Sdd11|
* rise above 0 dB at ss in mismatch samples (docs/failures.md, "The idle sensing chain").
.subckt kp_tune_top inp inn outp outn b0 b1 b2 iref ten sw rfon pchk az lclk cmp vdd vss
xfilter inp inn outp outn b0 b1 b2 iref vdd vss kp_top
xsense inp inn outp outn ten sw rfon pchk az lclk cmp vdd vss kp_sense
.ends kp_tune_top
