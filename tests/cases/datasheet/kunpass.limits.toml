# Made up for tests/test_datasheet.py: the specification's part of the small configuration.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "f0_shift"
figure = "sp.f0_shift_mhz"
max = 80
unit = "MHz"
about = "f0 moves across all eight loss codes (extracted)"
samples = 3

[[spec]]
name = "p1db"
figure = "p1db.ip1db_dbm"
min = -24
unit = "dBm"
about = "input 1-dB compression at the 0 dB code"

[[spec]]
name = "power"
figure = "power.pdc_mw"
max = 20
unit = "mW"
about = "supply power at the highest code"
corners = ["tt"]
reason = "the specification sets supply power at the typical corner"

[[spec]]
name = "sfdr"
figure = "model.sfdr_db"
min = 52
unit = "dB"
about = "two-tone SFDR (model)"
corners = ["tt"]
reason = "the specification sets SFDR at the typical corner, from the model"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 12
unit = "dB"
about = "noise figure at f0 at the 0 dB code"
stretch = true
