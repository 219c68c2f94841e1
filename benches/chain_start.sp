LEIRA-DRIVE chain_start bench, the whole driver from all nodes at zero through 10 ns and 10 us supply ramps
.include $ROOT/spice/leira_drive.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/build/probes/leira_drive_npn.inc
.param ramp=10n
vcc vcc 0 pwl(0 0 {ramp} {vdd})

vemf emfp emfn dc 0
rsp emfp inp 50
rsn emfn inn 50

.save all

.control
set num_threads=1
set filetype=binary
option method=gear reltol=1e-4
tran 0.2n 2u 0 2n uic
write chain_start_fast.raw
alterparam ramp=10u
reset
tran 5n 12u 0 20n uic
write chain_start_slow.raw
.endc
.end
