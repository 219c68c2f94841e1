* LEIRA-DRIVE pins shared by both products: controls and input pads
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
