* Finds, by AC, each loss code's f0 and gain, and the 0 dB code: the code
* whose gain at f0 is nearest 0 dB (specification, "Circuit"). Shared by the
* benches that need the 0 dB code; each runs it itself (benches share no
* results). The including deck drives inp/inn from a differential AC source of
* 1 V (+0.5 V and -0.5 V) through 50 ohm a side, loads outp/outn with 50 ohm a
* side, and drives the bits from .param code (code = 4 b2 + 2 b1 + b0).
* Sdd21 = 2 (v(outp) - v(outn)) / 1 V for 100 ohm at both ends.
* f0 is the geometric centre of the -3 dB band (limits file, header).
* It leaves, as variables: zcode (the 0 dB code), zf0 (its f0 in Hz), and
* the lists f0l and g0l (f0 in Hz and gain in dB, code c at index c + 1).
* Include it before any analysis: vectors made before the first analysis
* live in the const plot and survive the analyses that follow.
.control
set f0l = ( )
set g0l = ( )
let code = 0
let zbest = 1e9
let zcode = -1
let zf0 = 0
while code < 8
  alterparam code = $&code
  reset
  ac lin 1501 4.5g 7.5g
  let gdd = db(2*(v(outp) - v(outn)))
  meas ac gpk max gdd
  let gm3 = gpk - 3
  meas ac fl when gdd=gm3 rise=1
  meas ac fh when gdd=gm3 fall=last
  let fc = sqrt(fl*fh)
  meas ac gc find gdd at=fc
  set f0l = ( $f0l "$&fc" )
  set g0l = ( $g0l "$&gc" )
  if abs(gc) < zbest
    let zbest = abs(gc)
    let zcode = code
    let zf0 = fc
  end
  let code = code + 1
end
set zcode = "$&zcode"
set zf0 = "$&zf0"
echo "zero_db_code_search: code $zcode at $zf0 Hz"
.endc
