.subckt coil_tail a b vss
l1 a x 0.6n $ 0.6 nH tail coil
r1 x b 2.189 tc1=1.28e-3 $ metal loss, Q 11 at 6.4 GHz and 27 C
c1 a s1 10f $ oxide capacitance of half the spiral
r2 s1 vss 50 $ substrate loss under that half
c2 b s2 10f $ oxide capacitance of half the spiral
r3 s2 vss 50 $ substrate loss under that half
.ends coil_tail
