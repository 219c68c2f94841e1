* LEIRA-DRIVE-HV around its pins: controls, pads, VCCO and output loads (each bench brings VCC)
.include pins.inc

* VCCO, full from the start unless a bench delays its ramp (supply-order benches)
.param vcco_delay=-1 vcco_ramp=1n
bvcco vccoset 0 v = {vcco} * min(1, max(0, (time - vcco_delay) / vcco_ramp))
vcco vcco vccoset 0

xdut vcc vcco 0 inp inn outp outn xcp xcn iswing iref leira_drive_hv

* pad, modulator segment and 50 ohm termination at each output, each load returned to
* VCCO through a 0 V source that the s22 bench drives
cpadoutp outp 0 50f
cmodp outp 0 100f
vloadp loadp vcco dc 0
rloadp loadp outp 50
cpadoutn outn 0 50f
cmodn outn 0 100f
vloadn loadn vcco dc 0
rloadn loadn outn 50
