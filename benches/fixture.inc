* LEIRA-DRIVE around its pins: controls, pads and output loads (each bench brings its supply)
.param iswing_nominal=0.52m
* IREF and ISWING as shares of nominal, for runs at the ends of their ranges
.param iref_scale=1 iswing_scale=1

* IREF and ISWING from bench mirrors that need 0.3 V of headroom, so they ramp with VCC
biref vcc iref i = 100u * v(iref_scale) * min(1, max(0, v(vcc, iref) / 0.3))
vrefscale iref_scale 0 dc {iref_scale}
biswing vcc iswing i = {iswing_nominal} * v(iswing_scale) * min(1, max(0, v(vcc, iswing) / 0.3))
vswingscale iswing_scale 0 dc {iswing_scale}

* crossing control at neutral, following VCC
bxcm xcm 0 v = max(0, v(vcc) - 0.7)
vxdp xcp xcm 0
vxdn xcn xcm 0

cpadinp inp 0 50f
cpadinn inn 0 50f
xdut vcc 0 inp inn outp outn xcp xcn iswing iref leira_drive

* pad, modulator segment and 50 ohm termination at each output, each load returned to
* VCC through a 0 V source that the s22 bench drives
cpadoutp outp 0 50f
cmodp outp 0 100f
vloadp loadp vcc dc 0
rloadp loadp outp 50
cpadoutn outn 0 50f
cmodn outn 0 100f
vloadn loadn vcc dc 0
rloadn loadn outn 50
