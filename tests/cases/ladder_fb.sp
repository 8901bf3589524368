* RC-ladder feedback halves
* Each half is 16 sections of 795.6 MOhm with 0.5 fF from every inner node to its output end, 12.73 GOhm in all.
.subckt chargeamp_fb inp inn outp outn vg vss
cfp outn inp 25f
xladder_p outn inp outn rc_ladder
cfn outp inn 25f
xladder_n outp inn outp rc_ladder
.ends chargeamp_fb

.subckt rc_ladder head tail well
r1 head n1 795.625meg
r2 n1 n2 795.625meg
r3 n2 n3 795.625meg
r4 n3 n4 795.625meg
r5 n4 n5 795.625meg
r6 n5 n6 795.625meg
r7 n6 n7 795.625meg
r8 n7 n8 795.625meg
r9 n8 n9 795.625meg
r10 n9 n10 795.625meg
r11 n10 n11 795.625meg
r12 n11 n12 795.625meg
r13 n12 n13 795.625meg
r14 n13 n14 795.625meg
r15 n14 n15 795.625meg
r16 n15 tail 795.625meg
c1 n1 well 0.5f
c2 n2 well 0.5f
c3 n3 well 0.5f
c4 n4 well 0.5f
c5 n5 well 0.5f
c6 n6 well 0.5f
c7 n7 well 0.5f
c8 n8 well 0.5f
c9 n9 well 0.5f
c10 n10 well 0.5f
c11 n11 well 0.5f
c12 n12 well 0.5f
c13 n13 well 0.5f
c14 n14 well 0.5f
c15 n15 well 0.5f
.ends rc_ladder
