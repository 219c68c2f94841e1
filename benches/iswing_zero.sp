LEIRA-DRIVE iswing_zero bench, lv device voltages with ISWING at zero
.include $ROOT/spice/leira_drive.spice
.include $ROOT/benches/fixture.inc
* settled node voltages from a supply ramp seed the operating point (tools/nodeset.py)
.include $ROOT/build/nodeset/leira_drive.inc
vcc vcc 0 {vdd}

vemf emfp emfn dc 0
rsp emfp inp 50
rsn emfn inn 50

.control
set num_threads=1
set filetype=binary
option method=gear reltol=1e-4
alter vswingscale dc = 0
op
write iswing_zero.raw
.endc
.end
