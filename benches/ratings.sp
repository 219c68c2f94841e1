LEIRA-DRIVE ratings bench, currents and Vce in both static data states at both ends of ISWING
.include $ROOT/spice/leira_drive.spice
.include $ROOT/benches/fixture.inc
* settled node voltages from a supply ramp seed the operating point (tools/nodeset.py)
.include $ROOT/build/nodeset/leira_drive.inc
.include $ROOT/build/probes/leira_drive_npn.inc
.include $ROOT/build/probes/leira_drive_rppd.inc
vcc vcc 0 {vdd}

* floating 0.6 V EMF between the 50 ohm sources, 300 mV at the pins, so the input keeps
* its own common mode; the offset servo answers the static input as it would in DC
vemf emfp emfn dc 0.6
rsp emfp inp 50
rsn emfn inn 50

.save all

.control
set num_threads=1
set filetype=binary
option method=gear reltol=1e-4

* ISWING at 0.40 and 0.60 mA, each with the input held high and low
foreach scale 0.7692 1.1538
  alter vswingscale dc = $scale
  if $scale < 1
    set end = low
  else
    set end = high
  end
  alter vemf dc = 0.6
  op
  write ratings_one_{$end}.raw
  alter vemf dc = -0.6
  op
  write ratings_zero_{$end}.raw
end
.endc
.end
