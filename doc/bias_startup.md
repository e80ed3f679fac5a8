# Start-up injector of the bias

The injector is a weak PMOS pull-up on node start, an NMOS (MSTARTSENSE) on VBN that pulls start low once the core runs, and an NMOS from VBP to VBN gated by start.

In the first cut the pull-up was w=0.5u, l=4u and the sense device w=2u, l=0.5u. At tt_1v20_27c the pull-up sourced 3.5 uA, more than the sense device could sink at the final VBN, so start stayed at 0.74 V and the injector kept adding current. In a scratch run with a shorter core resistor the two core branches carried 16.7 uA and 15.0 uA, where they should carry equal currents.

With a weaker pull-up (0.3u/20u, 0.5 uA) and a stronger sense device (4u/0.5u) the injector released correctly but too early, when VBN reached about 0.22 V and the core carried only 1.2 uA. The core then regenerated on its own, and the bias_start bench, which then measured the whole bias current, gave 247 ns at tt_1v20_27c. A sense device of w=1u released the injector near the final VBN and started the core in about 35 ns, but at ss_1v14_m40c it left start at 0.64 V in operation, close to turning the injector on.

The sense device is now w=1.5u, l=0.5u and the pull-up w=0.3u, l=30u (0.36 uA at tt). Node start sits at 17 mV at tt, 40 mV at ss and 12 mV at ff in operation, and the injector carries less than 5 pA. The bias_start bench gives 180 ns at tt_1v20_27c, 276 ns at ss_1v14_m40c and 130 ns at ff_1v26_85c. With enable held low the same bench reports the whole 2000 ns after the enable time, so a core that never starts fails the row. With the injector removed from the netlist the core still started from leakage, in 523 ns at tt_1v20_27c.
