* LEIRA-DRIVE around its pins: controls, pads and output loads (each bench brings its supply)
.include pins.inc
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
