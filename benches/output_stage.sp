LEIRA-DRIVE output stage alone, swing per side into the pad and modulator load
vcc vcc 0 {vdd}
xdut vcc 0 inp inn outp outn vbt iswing nb vbn output_stage

* middle limiter outputs: 0.25 V per side, idle high 40 mV below VCC, behind 62.5 ohm
vdrvp emfp vcc pulse(-0.29 -0.04 0.2n 20p 20p 0.78n 1.6n)
vdrvn emfn vcc pulse(-0.04 -0.29 0.2n 20p 20p 0.78n 1.6n)
rdrvp emfp inp 62.5
rdrvn emfn inn 62.5

* bias lines as the bias cell sets them
iiswing vcc iswing 0.52m
inb vcc nb 50u
xmnb nb nb 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
ivbn vcc vbn 0.5m
xqvbn vbn vbn evbn 0 npn13G2 Nx=1
xrvbn evbn 0 0 rppd w=2e-6 l=2.83e-6 b=0 m=1
ivbt vbt 0 4m

* pad, modulator segment and 50 ohm termination at each output
cpadoutp outp 0 50f
cmodp outp 0 100f
rloadp vcc outp 50
cpadoutn outn 0 50f
cmodn outn 0 100f
rloadn vcc outn 50

.save v(outp) v(outn)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.5p 1.8n 0 1p
meas tran high_p avg v(outp) from=0.8n to=1.0n
meas tran low_n avg v(outn) from=0.8n to=1.0n
meas tran low_p avg v(outp) from=1.6n to=1.8n
meas tran high_n avg v(outn) from=1.6n to=1.8n
let swing_p = high_p - low_p
let swing_n = high_n - low_n
let swing = swing_p
if swing_n < swing_p
  let swing = swing_n
end
echo "swing_vpp = $&swing"
.endc
.end
