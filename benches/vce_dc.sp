LEIRA-DRIVE vce_dc bench, conducting npn13G2 Vce in DC sweeps of the input over temperature and ISWING
.include $ROOT/spice/leira_drive.spice
.include $ROOT/benches/fixture.inc
* settled node voltages from a supply ramp seed the operating point (tools/nodeset.py)
.include $ROOT/build/nodeset/leira_drive.inc
.include $ROOT/build/probes/leira_drive_npn.inc
vcc vcc 0 {vdd}

* floating EMF between the 50 ohm sources. Each run holds it at zero for its operating
* point, then sweeps it fast for the held servo and slowly for the free one (see below).
vemf emfp emfn dc 0 pwl(0 0 10n 0 110n -0.3 310n 0.3 410n 0 500n 0 20.5u -0.3 60.5u 0.3 80.5u 0)
rsp emfp inp 50
rsn emfn inn 50
* a node that reads the circuit's temperature, so that the run knows its corner:
* 1 mA into 1 kohm with a 1000 ppm/K coefficient gives 1 V + 1 mV/K from 27 C
isense_temp 0 circuit_temp dc 1m
rsense_temp circuit_temp 0 1k tc1=1m
.save v(circuit_temp)

.control
set num_threads=1
set filetype=binary
option method=gear reltol=1e-4

* Quasi-static input sweeps in one transient a setting, each from the operating point at
* zero input. DC sweeps of this chain took about 0.5 s a point in ngspice (the self-heating
* bipolars), against about 40 ms a step here.
* Offset servo held: the first 500 ns sweep 0 to -0.3 V, to +0.3 V and back in 100 to 200 ns
* legs, far faster than the servo's 3 us sense constant, so its sense capacitor keeps what
* it had at zero input, as under data.
* Offset servo free: then the same sweep in 20 to 40 us legs, about 40 times the servo's
* closed-loop time constant, so the servo answers the static input as in DC.
* The timestep follows the waveforms' truncation error, which resolves the later stages'
* switching within about 40 mV of zero input, with at most 1 us between points. At tt and
* ISWING 0.40 mA that read 1.5 mV below a run with at most 0.2 us, in half the time.

* ISWING at both ends of its range at the corner temperature, then nominal ISWING over
* -40 to 105 C in 15 C steps. The slow corners share process and supply, and so do the
* fast ones: a cold corner takes the steps from -40 to 20 C and a hot one those from 35 to
* 105 C, and tt takes them all. Each temperature starts from its own operating point.
set first_temp = 1
set last_temp = 11
foreach setting 1 2 3 4 5 6 7 8 9 10 11 12 13
  let run_it = 1
  if $setting = 1
    alter vswingscale dc = 0.7692
    set case = iswing_low
  end
  if $setting = 2
    alter vswingscale dc = 1.1538
    set case = iswing_high
  end
  if $setting > 2
    alter vswingscale dc = 1
    let step = $setting - 2
    if step < $first_temp
      let run_it = 0
    end
    if step > $last_temp
      let run_it = 0
    end
    let celsius = -40 + 15 * (step - 1)
    if celsius > 105
      let celsius = 105
    end
    set celsius = "$&celsius"
    option temp = $celsius
    set case = temp_{$celsius}
  end
  if run_it = 1
    tran 1n 80.5u 0 1u
    write vce_dc_{$case}_sweep.raw
  end
  if $setting = 1
    let corner_temp = 27 + 1000 * (v(circuit_temp)[0] - 1)
    if corner_temp < 0
      set last_temp = 5
    end
    if corner_temp > 60
      set first_temp = 6
    end
    echo "* corner at $&corner_temp C: temperature steps $first_temp to $last_temp"
  end
end
.endc
.end
