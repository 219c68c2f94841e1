LEIRA-DRIVE prbs bench, one PRBS7 period at 25 Gb/s
.include $ROOT/spice/leira_drive.spice
.include $ROOT/benches/fixture.inc
vcc vcc 0 {vdd}
.include $ROOT/benches/prbs7_source.inc
.include $ROOT/build/probes/leira_drive_npn.inc

* source, 50 ohm per side returned to ground, AC-coupled to the pins
rsp emfp sp 50
rsn emfn sn 50
cdcp sp inp 100n
cdcn sn inn 100n

.save v(outp) v(outn) v(vcc) i(vcc) v(inp) v(inn)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.5p 7.4n 0 1p
set filetype=binary
write prbs.raw
.endc
.end
