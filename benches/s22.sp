LEIRA-DRIVE s22 bench, output port match in differential and common mode at the balanced point
.include $ROOT/spice/leira_drive.spice
.include $ROOT/benches/fixture.inc
* settled node voltages from a supply ramp seed the operating point (tools/nodeset.py)
.include $ROOT/build/nodeset/leira_drive.inc
vcc vcc 0 {vdd}

* input source at rest, 50 ohm per side returned to ground, AC-coupled to the pins
rsp 0 sp 50
rsn 0 sn 50
cdcp sp inp 10n
cdcn sn inn 10n

.save v(outp) v(outn)

.control
set num_threads=1
set filetype=binary

* each output driven through its 50 ohm load by a 0.5 V EMF returned to the load supply
alter @vloadp[acmag] = 0.5
alter @vloadn[acmag] = 0.5
alter @vloadn[acphase] = 180
ac dec 40 10meg 40g
write s22_diff.raw

alter @vloadn[acphase] = 0
ac dec 40 10meg 40g
write s22_common.raw
.endc
.end
