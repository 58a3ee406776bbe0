"""The pilot as the sensing chain sees it at the filter's input pins, per corner.

A -20 dBm pilot from the radio's 100 ohm differential source is 44.7 mV peak differential at a
matched input; the pins carry that times |1 + Sdd11| at 5.80 GHz at the decision codes (design
review, "Review after the tune mode was built", T12: 46 / 50 / 42 mV at tt / ss / ff, from the
sp bench's Sdd11 on the extracted filter). The sense benches drive the input pins with these,
and the output pins with the ratio under test times them.
"""

# The designed ratio (design review T7, T10). The loop holds the pins' voltage gain
# |Sdd21 / (1 + Sdd11)| at 5.80 GHz at or above DESIGN_VGAIN_DB in small signal (the tune rows
# judge it from an AC run); at -20 dBm the filter compresses and the chain loads the pins while
# tuning, so the pins' ratio in the search reads SENSED_LESS_AC_DB below the AC voltage gain
# at the decision codes (run TU2 of docs/review.md: 0.314 / 0.310 / 0.299 dB at tt / ss / ff,
# the review's estimate 0.16 + 0.03 dB), and the chain itself flips at the lower TAP_RATIO_DB,
# the ratio of kp_tap's capacitors. About 0.06 dB of the 0.31 is the tune bench's own time step
# (run TP1: the ratio falls 0.178 dB from 5 to 10 ps), so on silicon the flip sits about
# 0.06 dB lower against the voltage gain than the bench shows; TU4's nearest decision sat
# 0.11 dB from the flip.
DESIGN_VGAIN_DB = -0.81
SENSED_LESS_AC_DB = 0.31
TAP_RATIO_DB = -1.12   # = DESIGN_VGAIN_DB - SENSED_LESS_AC_DB, in kp_tap

PILOT_DBM = -20.0
MATCHED_MV = 44.7  # peak differential at a matched input, -20 dBm from 100 ohm
PIN_MV = {"tt": 46.0, "ss": 50.0, "ff": 42.0}  # peak differential at the input pins


def pin_mv(corner):
    """Peak differential pilot at the input pins at this corner (mV); an unknown corner stops."""
    try:
        return PIN_MV[corner]
    except KeyError:
        raise ValueError(f"no pilot amplitude for corner '{corner}' (known: {', '.join(PIN_MV)})") from None
