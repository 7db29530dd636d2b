.subckt coil_main a b vss
l1 a x 2n $ 2.0 nH differential tank coil
r1 x b 3.629 tc1=1.28e-3 $ metal loss, Q 11 at 3.2 GHz and 27 C
c1 a s1 40f $ oxide capacitance of half the spiral
r2 s1 vss 50 $ substrate loss under that half
c2 b s2 40f $ oxide capacitance of half the spiral
r3 s2 vss 50 $ substrate loss under that half
.ends coil_main
