LEIRA-DRIVE iref_zero bench, the whole driver through 10 ns and 10 us supply ramps with IREF at zero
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

* each device's nominal current, at the end of a fast ramp with IREF present
tran 0.05n 2u 0 2n uic
write iref_zero_nominal.raw

* both ramps again from all nodes at zero, with IREF missing
alter vrefscale dc = 0
tran 0.05n 2u 0 2n uic
write iref_zero_fast.raw
alterparam ramp=10u
reset
alter vrefscale dc = 0
tran 5n 12u 0 20n uic
write iref_zero_slow.raw
.endc
.end
