LEIRA-DRIVE servo_loop bench, the offset servo's loop broken at its sense inputs
* The chain is wired as in spice/leira_drive.spice, except that the servo's sense
* inputs come out on their own nets, so that the loop can be broken there.
.subckt servo_chain VCC VSS INP INN OUTP OUTN XCP XCN ISWING IREF SENP SENN MFP MFN
xin VCC VSS INP INN IOUTP IOUTN VBN input_stage
xmid VCC VSS IOUTP IOUTN MOUTP MOUTN VBN NB VCAS MFP MFN mid_limiter
xxs VCC VSS XCP XCN MOUTP MOUTN VBN VCAS xshift_pair
xservo VCC VSS SENP SENN IOUTP IOUTN VBN offset_servo
xout VCC VSS MOUTP MOUTN OUTP OUTN VBT ISWING NB VBN output_stage
xbias VCC VSS IREF ISWING NB NB VBN VBN VCAS VBT VCC bias_cell
.ends servo_chain

vcc vcc 0 {vdd}
.param iswing_nominal=0.52m
biref vcc iref i = 100u * min(1, max(0, v(vcc, iref) / 0.3))
biswing vcc iswing i = {iswing_nominal} * min(1, max(0, v(vcc, iswing) / 0.3))
bxcm xcm 0 v = max(0, v(vcc) - 0.7)
xdut vcc 0 inp inn outp outn xcm xcm iswing iref senp senn mfp mfn servo_chain
* settled node voltages from a supply ramp seed the operating point (tools/nodeset.py)
.include $ROOT/build/nodeset/leira_drive.inc

* pads, modulator segments and terminations
cpadinp inp 0 50f
cpadinn inn 0 50f
cpadoutp outp 0 50f
cmodp outp 0 100f
rloadp vcc outp 50
cpadoutn outn 0 50f
cmodn outn 0 100f
rloadn vcc outn 50

* source at zero, 50 ohm per side returned to ground, AC-coupled to the pins
vemfp emfp 0 dc 0
vemfn emfn 0 dc 0
rsp emfp sp 50
rsn emfn sn 50
cdcp sp inp 10n
cdcn sn inn 10n

* Middlebrook break, differential: series voltages from the follower outputs to the
* sense inputs and shunt currents into the sense inputs, all zero in DC
vbreakp senp mfp dc 0 ac 0
vbreakn senn mfn dc 0 ac 0
ibreakp 0 senp dc 0 ac 0
ibreakn 0 senn dc 0 ac 0

* The preset charges the sense capacitor by about 50 mV in 20 ns, far faster than the
* loop can answer, and then lets go.
ipreset xdut.xservo.sn xdut.xservo.sp dc 0 pwl(0 0 1n 0 1.1n 45u 20.9n 45u 21n 0)

.control
set num_threads=1
option method=gear reltol=1e-4
op

* voltage injection
alter vbreakp acmag = 0.5
alter vbreakn acmag = 0.5
alter vbreakn acphase = 180
ac dec 40 1k 10g
let tv = -(v(mfp) - v(mfn)) / (v(senp) - v(senn))
alter vbreakp acmag = 0
alter vbreakn acmag = 0

* current injection
alter ibreakp acmag = 0.5
alter ibreakn acmag = 0.5
alter ibreakn acphase = 180
ac dec 40 1k 10g
let ti = i(vbreakp) / (0.5 - i(vbreakp))
alter ibreakp acmag = 0
alter ibreakn acmag = 0

let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
let gain_low = real(loop[0])
meas ac crossover when magnitude=0
meas ac crossover_phase find phase at=crossover
meas ac crossover_last when magnitude=0 cross=LAST
meas ac crossover_last_phase find phase at=crossover_last

* A return ratio that is negative at 1 kHz is positive feedback, which has no margin.
let margin = crossover_phase + 180
if crossover_last_phase + 180 < margin
  let margin = crossover_last_phase + 180
end
if gain_low <= 0
  let margin = 0
  echo "* return ratio at 1 kHz is $&gain_low: positive feedback"
end
let corner_mhz = crossover / 1e6
set margin_text = "$&margin"
set gain_text = "$&gain_low"
set corner_text = "$&corner_mhz"

* settling from a preset on the sense capacitor, static input
tran 1n 4.1u 0 5n
let vcap = 1000 * (v(xdut.xservo.sp) - v(xdut.xservo.sn))
let vcap_rest = vcap[0]
meas tran vcap_preset find vcap at=21n
meas tran vcap_end find vcap at=4.021u
let preset = vcap_preset - vcap_rest
let settle = abs(vcap_end - vcap_rest)
echo "* preset $&preset mV across the sense capacitor, $&settle mV left 4 us later"

echo "loop_gain = $gain_text"
echo "hp_corner_mhz = $corner_text"
echo "phase_margin_deg = $margin_text"
echo "settle_mv = $&settle"
.endc
.end
