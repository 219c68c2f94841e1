LEIRA-DRIVE swing_temp bench, DC swing per side from -40 to 105 C at fixed ISWING
.include $ROOT/spice/leira_drive.spice
.include $ROOT/benches/fixture.inc
* settled node voltages from a supply ramp seed the operating point (tools/nodeset.py)
.include $ROOT/build/nodeset/leira_drive.inc
vcc vcc 0 {vdd}

* floating 0.6 V EMF between the 50 ohm sources, so the pins keep their own common mode
vemf emfp emfn dc 0.6
rsp emfp inp 50
rsn emfn inn 50

.control
set num_threads=1
option method=gear reltol=1e-4
let swings = vector(5)
let index = 0
foreach celsius -40 -4 33 69 105
  option temp = $celsius
  alter vemf dc = 0.6
  op
  let high_p = v(outp)
  let low_n = v(outn)
  set high_p_text = "$&high_p"
  set low_n_text = "$&low_n"
  alter vemf dc = -0.6
  op
  let swing_p = $high_p_text - v(outp)
  let swing_n = v(outn) - $low_n_text
  let worse = swing_p
  if swing_n < swing_p
    let worse = swing_n
  end
  set worse_text = "$&worse"
  setplot const
  let swings[index] = $worse_text
  echo "* swing per side at $celsius C: $worse_text V"
  let index = index + 1
end

* largest deviation from the -40 C swing, with its sign
setplot const
let change = 0
foreach k 1 2 3 4
  let deviation = 100 * (swings[$k] / swings[0] - 1)
  if abs(deviation) > abs(change)
    let change = deviation
  end
end
echo "change_pct = $&change"
.endc
.end
