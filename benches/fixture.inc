* LEIRA-DRIVE around its pins: controls, pads and output loads (each bench brings its supply)
.param iswing_nominal=0.52m

* IREF and ISWING from bench mirrors that need 0.3 V of headroom, so they ramp with VCC
biref vcc iref i = 100u * min(1, max(0, v(vcc, iref) / 0.3))
biswing vcc iswing i = {iswing_nominal} * v(iswing_scale) * min(1, max(0, v(vcc, iswing) / 0.3))
vswingscale iswing_scale 0 dc 1

* crossing control at neutral, following VCC
bxcm xcm 0 v = max(0, v(vcc) - 0.7)
vxdp xcp xcm 0
vxdn xcn xcm 0

cpadinp inp 0 50f
cpadinn inn 0 50f
xdut vcc 0 inp inn outp outn xcp xcn iswing iref leira_drive

* pad, modulator segment and 50 ohm termination at each output
cpadoutp outp 0 50f
cmodp outp 0 100f
rloadp vcc outp 50
cpadoutn outn 0 50f
cmodn outn 0 100f
rloadn vcc outn 50
