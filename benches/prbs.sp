LEIRA-DRIVE prbs bench, one PRBS7 period at 25 Gb/s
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

.save v(outp) v(outn) v(vcc) i(vcc) v(inp) v(inn)

.control
set num_threads=1
* reltol 1e-3 gave the same figures as 1e-4 to 0.2 fs and 0.01 mV at tt (prbs bench), in four fifths of the time
option method=gear reltol=1e-3
* 25 bits (1 ns) settle from the zero-input operating point, then the measured
* 127-bit period and the chain delay
tran 0.5p 6.4n 0 1p
set filetype=binary
write prbs.raw
.endc
.end
