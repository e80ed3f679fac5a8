# Operating point of the clock generator with CLK low

The phases bench stopped at ss_1v14_m40c with 'timestep too small' in the operating point, after gmin and source stepping had failed. CLK starts low in that bench. The clock gate sg13g2_lgcp_1 acts on the inverted clock, so its latch is opaque while CLK is low, and a latch that holds its state has no unique DC solution. At ff_1v26_85c the same kind of start converged with the latch open instead. The phases then sat in ph2 until the first CLK high, and the clock generator drew 2.3 uA on average over its first 250 ns against 0.43 uA once at rest, which would spoil a power-down current read in the first cycle.

A real macro sees the same thing only until the first CLK high, when the latch takes EN. The benches now give the latch a start with `.nodeset v(XCLOCKGEN.xgate.int_gate)=0 v(XCLOCKGEN.xgate.net1)={vdd}`, where XCLOCKGEN is the instance path of the clock generator, and this matches a closed gate with EN low. A bench can instead start with CLK high, which makes the latch transparent at time zero. Every bench that instantiates the clock generator with CLK low at time zero needs one of the two.
