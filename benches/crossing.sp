LEIRA-DRIVE crossing bench, PRBS7 with the crossing control at each extreme and at neutral
.include $ROOT/spice/leira_drive.spice
.include $ROOT/benches/fixture.inc
* settled node voltages from a supply ramp seed the operating point (tools/nodeset.py)
.include $ROOT/build/nodeset/leira_drive.inc
vcc vcc 0 {vdd}
.include $ROOT/benches/prbs7_source.inc
.include $ROOT/build/probes/leira_drive_npn.inc

* source, 50 ohm per side returned to ground, AC-coupled to the pins
rsp emfp sp 50
rsn emfn sn 50
cdcp sp inp 10n
cdcn sn inn 10n

.save v(outp) v(outn) v(vcc) i(vcc)

.control
set num_threads=1
set filetype=binary
* reltol 1e-3 gave the same figures as 1e-4 to 0.2 fs and 0.01 mV at tt (prbs bench), in four fifths of the time
option method=gear reltol=1e-3

* XCP - XCN = -0.2 V
alter vxdp dc = -0.1
alter vxdn dc = 0.1
tran 0.5p 6.4n 0 1p
write crossing_low.raw

* neutral, for the swing change at the extremes
alter vxdp dc = 0
alter vxdn dc = 0
tran 0.5p 6.4n 0 1p
write crossing_neutral.raw

* XCP - XCN = +0.2 V
alter vxdp dc = 0.1
alter vxdn dc = -0.1
tran 0.5p 6.4n 0 1p
write crossing_high.raw
.endc
.end
