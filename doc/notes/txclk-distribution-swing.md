# Clock distribution swing at the slow corner

The first distribution used repeaters of 40 NMOS and 48 PMOS fins on each 225 um segment. At tt it worked, but at ss the far-end ck8 only swung between 0.10 V and 0.57 V, and the serialiser sent 10101010 followed by all ones in place of the test words. The repeater resistance into 45 fF of wire, the lane loads and the next repeater left edges longer than half a ck8 period. The repeaters were doubled to 80 and 96 fins, and the clock buffer outputs were widened to 16 and 20 fins to drive them. At ss the far-end ck8 now swings rail to rail with 20 ps edges, and the test words arrive in order.
