LEIRA-DRIVE bias_loop bench, phase margin of the NB and VBN loops
vvcc vcc 0 {vdd}
vcell vcc vcccell 0
biref vcc iref i = 100u * min(1, max(0, v(vcc, iref) / 0.3))

* The margin is taken at the first and at the last 0 dB crossing, whichever is worse.
* Both loops are broken at their driver pins by Middlebrook's method: a series
* voltage and a shunt current injection, both zero in DC, so the operating point
* is the closed-loop one.
xbias vcccell 0 iref iswing nb nbdrv vbn vbndrv vcas vbt vcccell bias_cell
vinjnb nb nbdrv dc 0 ac 0
iinjnb 0 nb dc 0 ac 0
vinjvbn vbn vbndrv dc 0 ac 0
iinjvbn 0 vbn dc 0 ac 0

.include $ROOT/benches/bias_load.inc
vsinkc sinkc 0 1.2

.control
set num_threads=1
option method=gear reltol=1e-4
op

* NB loop
alter vinjnb ac = 1
ac dec 40 1k 10g
let tv = -v(nbdrv) / v(nb)
alter vinjnb ac = 0
alter iinjnb ac = 1
ac dec 40 1k 10g
let ti = i(vinjnb) / (1 - i(vinjnb))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac nb_crossover when magnitude=0
meas ac nb_phase find phase at=nb_crossover
meas ac nb_crossover_last when magnitude=0 cross=LAST
meas ac nb_phase_last find phase at=nb_crossover_last
let nb_margin = nb_phase + 180
if nb_phase_last + 180 < nb_margin
  let nb_margin = nb_phase_last + 180
end
let nb_gain = magnitude[0]
set nb_margin_text = "$&nb_margin"
set nb_gain_text = "$&nb_gain"
set nb_crossover_text = "$&nb_crossover"
alter iinjnb ac = 0

* VBN loop
alter vinjvbn ac = 1
ac dec 40 1k 10g
let tv = -v(vbndrv) / v(vbn)
alter vinjvbn ac = 0
alter iinjvbn ac = 1
ac dec 40 1k 10g
let ti = i(vinjvbn) / (1 - i(vinjvbn))
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac vbn_crossover when magnitude=0
meas ac vbn_phase find phase at=vbn_crossover
meas ac vbn_crossover_last when magnitude=0 cross=LAST
meas ac vbn_phase_last find phase at=vbn_crossover_last
let vbn_margin = vbn_phase + 180
if vbn_phase_last + 180 < vbn_margin
  let vbn_margin = vbn_phase_last + 180
end
let vbn_gain = magnitude[0]

echo "* NB loop: $nb_gain_text dB at 1 kHz, crossover $nb_crossover_text Hz"
echo "* VBN loop: $&vbn_gain dB at 1 kHz, crossover $&vbn_crossover Hz"
echo "nb_phase_margin_deg = $nb_margin_text"
echo "vbn_phase_margin_deg = $&vbn_margin"
let worse = $nb_margin_text
if vbn_margin < worse
  let worse = vbn_margin
end
echo "phase_margin_deg = $&worse"
.endc
.end
