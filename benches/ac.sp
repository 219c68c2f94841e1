LEIRA-DRIVE ac bench, gain and input match at the balanced point
.include $ROOT/spice/leira_drive.spice
.include $ROOT/benches/fixture.inc
* settled node voltages from a supply ramp seed the operating point (tools/nodeset.py)
.include $ROOT/build/nodeset/leira_drive.inc
vcc vcc 0 {vdd}

* source, 50 ohm per side returned to ground, AC-coupled to the pins
vemfp emfp 0 dc 0 ac 0.5
vemfn emfn 0 dc 0 ac 0.5 180
rsp emfp sp 50
rsn emfn sn 50
cdcp sp inp 10n
cdcn sn inn 10n

.save v(outp) v(outn) v(sp) v(sn)

.control
set num_threads=1
set filetype=binary
ac dec 40 10meg 100g
write ac_diff.raw

* single-ended, each pin with the other port terminated
alter @vemfp[acmag] = 1
alter @vemfn[acmag] = 0
alter @vemfn[acphase] = 0
ac dec 40 10meg 100g
write ac_p.raw
alter @vemfp[acmag] = 0
alter @vemfn[acmag] = 1
ac dec 40 10meg 100g
write ac_n.raw
.endc
.end
