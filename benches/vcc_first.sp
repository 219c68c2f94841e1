LEIRA-DRIVE-HV vcc_first bench, the variant from all nodes at zero with VCC ramped first and VCCO after it, in 10 ns and in 10 us
.include $ROOT/spice/leira_drive_hv.spice
.include $ROOT/benches/fixture_hv.inc
.include $ROOT/build/probes/leira_drive_hv_npn.inc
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

* VCCO starts 1 us after VCC is full, once the bias has settled, and ramps as fast as VCC did
* The fast run steps at most 0.5 ns, because with 2 ns it stopped on a too-small timestep in
* the bias cell's xqsh during one ramp or the other.
alterparam vcco_delay=1.01u
alterparam vcco_ramp=10n
reset
tran 0.01n 3.02u 0 0.5n uic
write vcc_first_fast.raw

alterparam ramp=10u
alterparam vcco_delay=11u
alterparam vcco_ramp=10u
reset
tran 5n 23u 0 20n uic
write vcc_first_slow.raw
.endc
.end
