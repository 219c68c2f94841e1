LEIRA-DRIVE swing_iswing bench, DC swing per side against ISWING, for the datasheet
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

* ISWING from 0.30 to 0.70 mA (the stated range is 0.40 to 0.60 mA), input held high, then low
alter vemf dc = 0.6
dc vswingscale 0.5769 1.3462 0.04808
let high_p = v(outp)
let low_n = v(outn)
alter vemf dc = -0.6
dc vswingscale 0.5769 1.3462 0.04808
let swing_p = dc1.high_p - v(outp)
let swing_n = v(outn) - dc1.low_n
let worse = swing_p
let index = 0
while index < length(worse)
  if swing_n[index] < swing_p[index]
    let worse[index] = swing_n[index]
  end
  let milliamps = 0.52 * (0.5769 + 0.04808 * index)
  let volts = worse[index]
  echo "* swing per side at ISWING $&milliamps mA: $&volts V"
  let index = index + 1
end
.endc
.end
