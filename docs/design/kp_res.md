# kp_res: one half-wave resonator of kunpass, the lumped LC ladder of its odd mode

The design note of `spice/kp_res.spice` (moved from the netlist's header; the sizes' short reasons stay beside the devices).

Never drawn: it stands outside the core (specification,
"Circuit"). Each half (rp to mid, rn to mid) is a shorted quarter-wave
stub of three pi sections: C/2 at the end, then L, C, L, C, L into mid.
mid is the odd mode's virtual ground and goes to vdd; it feeds the pair's
drain current, so rp and rn sit at vdd in DC and the ladder shorts them
together at low frequency (architecture, decision 3).

Losses: a series R on each L and a shunt G on each C, both fixed with
frequency, so the ladder is conductor-limited like a real line: series R
carries 80 % of the loss and shunt G 20 % at 5.8 GHz (ql = qc / 4, the
blend 1/Q = 0.8/Q + 0.2/Q). The ladder itself, bare, without end loads,
has Q = 10 at 5.80 GHz, Q = (w0/2)(dB/dw) / G at its end (second review of
the plan, cases 1 and 2). Since the bare ladder is off its own resonance
there, ql and qc are scaled together (about x1.16 from 12.5 and 50) until
its Q is 10; blk_res prints it.

Parameters: ls, cs: the section's L and C; ql, qc: the elements' Q at
5.80 GHz.
