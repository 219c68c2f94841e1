LEIRA-DRIVE bias_start bench, the bias cell from all nodes at zero through 10 ns and 10 us supply ramps
.param ramp=10n
vvcc vcc 0 pwl(0 0 {ramp} {vdd})
vcell vcc vcccell 0

* IREF from a bench mirror that needs 0.3 V of headroom, so it ramps with VCC
biref vcc iref i = 100u * min(1, max(0, v(vcc, iref) / 0.3))

xbias vcccell 0 iref iswing nb nb vbn vbn vcas vbt vcccell bias_cell
.include $ROOT/benches/bias_load.inc

* the sinks' collectors come up with the supply to a 1.2 V rail
bsinkc sinkc 0 v = min(1.2, max(0, v(vcc)))

.control
set num_threads=1
set filetype=binary
option method=gear reltol=1e-4
let settle_worst = 0
foreach ramp_time 10e-9 10e-6
  let ramp_value = $ramp_time
  let stop = ramp_value + 2e-6
  let step = ramp_value / 1000
  let largest = ramp_value / 100
  if largest > 5e-9
    let largest = 5e-9
  end
  alterparam ramp = $ramp_time
  reset
  tran $&step $&stop 0 $&largest uic

* settled once the replica stays within 5% of 100 uA, counted from 95% of the final VCC
  let error = abs(-i(vreplica) / 100e-6 - 1) - 0.05
  let last = length(error) - 1
  if error[last] > 0
* not settled by the end of the run: print the run's length after 95% as a bound
    let settle = (stop - 0.95 * ramp_value) * 1e6
    echo "* ramp $ramp_time s: the replica never settles, settle_us is a lower bound"
  else
    meas tran leave when error=0 cross=LAST
    let settle = (leave - 0.95 * ramp_value) * 1e6
    if settle < 0
      let settle = 0
    end
  end
  if settle > settle_worst
    let settle_worst = settle
  end
  let replica_end = -i(vreplica)[last] * 1e6
  echo "* ramp $ramp_time s: settled $&settle us after 95% of VCC, replica $&replica_end uA"
  if ramp_value < 1e-6
    write bias_start_fast.raw
  else
    write bias_start_slow.raw
  end
end
echo "settle_us = $&settle_worst"
.endc
.end
