* Gate and base lines as the driver loads them
* NB: 70 middle-tail and 20 floor units, the replica's 2 and margin, plus wiring
xmnbload dload nb 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=100
vdload dload 0 0.3
cnbwire nb 0 2p

* replica tail, 2 units at the master's drain voltage
xmreplica dreplica nb 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=2
vreplica dreplica 0 0.3

* VBN: 80 sink units; bench sinks run without self-heating, which stalls the solver here
xqsink sinkc vbn sinke 0 npn13G2 Nx=10 m=8 selft=0
xrsink sinke 0 0 rppd w=2e-6 l=2.83e-6 b=0 m=80
cvbnwire vbn 0 1p

* cascode bases and the back-termination return
bcas vcas 0 i = 50u * min(1, max(0, v(vcas) / 0.5))
rvbt vcc vbt 130
