* LEIRA-DRIVE middle limiter
.subckt mid_limiter VCC VSS INP INN OUTP OUTN VBN NB VCAS FP FN

* input followers, two separate stripes per side
* The followers sit outside the offset servo's loop, so each is two instances
* to halve its share of the kit's per-instance area mismatch. About 0.8 mA per
* stripe, fT near 280 GHz.
XQFPA VCC INP FP VSS npn13G2 Nx=1
XQFPB VCC INP FP VSS npn13G2 Nx=1
XQFNA VCC INN FN VSS npn13G2 Nx=1
XQFNB VCC INN FN VSS npn13G2 Nx=1

* follower sinks
* The sink collectors sit 0.15 V below the follower outputs. Without the shift the
* sink Vce reaches about 1.65 V at fast_hot, where the follower Vbe is smallest.
* 100 ohm level shift, 0.15 V at 1.5 mA
XRSFP FP SP VSS rppd w=4e-6 l=1.27e-6 b=0 m=1
* 100 ohm level shift, 0.15 V at 1.5 mA
XRSFN FN SN VSS rppd w=4e-6 l=1.27e-6 b=0 m=1
* 1.5 mA sink, Nx=3 for three VBN units
XQSP SP VBN ESP VSS npn13G2 Nx=3
* 1.5 mA sink, Nx=3 for three VBN units
XQSN SN VBN ESN VSS npn13G2 Nx=3
* 400/3 ohm emitter resistor
XRESP ESP VSS VSS rppd w=6e-6 l=2.8e-6 b=0 m=1
* 400/3 ohm emitter resistor
XRESN ESN VSS VSS rppd w=6e-6 l=2.8e-6 b=0 m=1

* follower bleeds
* 10 kohm, holds the follower outputs down while VBN is still low
XRBP FP VSS VSS rppd w=0.5e-6 l=19.4e-6 b=0 m=1
* 10 kohm, holds the follower outputs down while VBN is still low
XRBN FN VSS VSS rppd w=0.5e-6 l=19.4e-6 b=0 m=1

* switching pair, four separate stripes per side
* Same emitter area as one Nx=4 device, but four mismatch draws per side halve
* the pair's offset. 1.5 mA per stripe fully switched, 0.75 mA at the crossing.
XQ1A CN FP TAILP VSS npn13G2 Nx=1
XQ1B CN FP TAILP VSS npn13G2 Nx=1
XQ1C CN FP TAILP VSS npn13G2 Nx=1
XQ1D CN FP TAILP VSS npn13G2 Nx=1
XQ2A CP FN TAILN VSS npn13G2 Nx=1
XQ2B CP FN TAILN VSS npn13G2 Nx=1
XQ2C CP FN TAILN VSS npn13G2 Nx=1
XQ2D CP FN TAILN VSS npn13G2 Nx=1

* cascodes
* 4 units, same density as the pair
XQ3 OUTN VCAS CN VSS npn13G2 Nx=4
* 4 units, same density as the pair
XQ4 OUTP VCAS CP VSS npn13G2 Nx=4

* loads
* 50 ohm, 6 mA gives 0.3 V per side
XRLP VCC OUTP VSS rppd w=10e-6 l=1.65e-6 b=0 m=1
* 50 ohm, same as XRLP
XRLN VCC OUTN VSS rppd w=10e-6 l=1.65e-6 b=0 m=1

* tails, one per side, with RC degeneration between them
* The 20 ohm and 210 fF put a zero near the load pole, which takes the chain from
* 14.2 to about 16 GHz at slow_hot. Fully switched, the off side's tail sits
* 48 mV lower than the on side's.
* 54 NB units each, about 3 mA at the drain voltage, which sits above the master's.
* 6 mA in all gives 0.3 V per side, so that at a crossing-control extreme the output
* pair's weaker state still switches fully (0.45 mA stayed in its off side at 4.8 mA).
XMTP TAILP NB VSS VSS sg13_lv_nmos w=18u l=0.5u ng=9 m=6
* same as XMTP
XMTN TAILN NB VSS VSS sg13_lv_nmos w=18u l=0.5u ng=9 m=6
* 20 ohm
XRE TAILP TAILN VSS rppd w=10e-6 l=0.66e-6 b=0 m=1
* 210 fF
XCE TAILP TAILN cap_cmim w=12e-6 l=12e-6 m=1
* 10 kohm each, hold the tail drains under 1.32 V while NB and VBN are still low
XRBTP TAILP VSS VSS rppd w=0.5e-6 l=19.2e-6 b=0 m=1
* same as XRBTP
XRBTN TAILN VSS VSS rppd w=0.5e-6 l=19.2e-6 b=0 m=1

* wiring estimates
* follower outputs to the pair bases, across the split stripes
Cwfp FP VSS 5f
Cwfn FN VSS 5f
* pair collectors to the cascodes, across the split stripes
Cwcp CP VSS 4f
Cwcn CN VSS 4f
* outputs to the output stage and the crossing-shift collectors
Cwoutp OUTP VSS 10f
Cwoutn OUTN VSS 10f
.ends mid_limiter
