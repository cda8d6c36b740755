* retime: quarter-rate flops forming the pre, main and post streams of the four legs
.subckt retime s0 s1 s2 s3 p0 p1 p2 p3
+ pre0 pre1 pre2 pre3 preb0 preb1 preb2 preb3
+ main0 main1 main2 main3 mainb0 mainb1 mainb2 mainb3
+ post0 post1 post2 post3 postb0 postb1 postb2 postb3 vdd vss

* Output drive follows the cmlmux4 data gate that each stream feeds (150 fins main, 58 post,
* 22 pre), so every stream settles about 28 ps after its clock at ss.

* first rank on p3, one cycle of delay for the streams that later legs need
Xrank1 s1 p3 p1 r1 rb1 vdd vss flop drive=4
Xrank2 s2 p3 p1 r2 rb2 vdd vss flop drive=4
Xrank3 s3 p3 p1 r3 rb3 vdd vss flop drive=4

* leg 0 on p3, 80 ps ahead of its window
Xmain0 s0 p3 p1 main0 mainb0 vdd vss flop drive=28
Xpre0 s1 p3 p1 pre0 preb0 vdd vss flop drive=14
Xpost0 r3 p3 p1 post0 postb0 vdd vss flop drive=20

* leg 1 on p0
Xmain1 s1 p0 p2 main1 mainb1 vdd vss flop drive=28
Xpre1 s2 p0 p2 pre1 preb1 vdd vss flop drive=14
Xpost1 s0 p0 p2 post1 postb1 vdd vss flop drive=20

* leg 2 on p1
Xmain2 r2 p1 p3 main2 mainb2 vdd vss flop drive=28
Xpre2 r3 p1 p3 pre2 preb2 vdd vss flop drive=14
Xpost2 r1 p1 p3 post2 postb2 vdd vss flop drive=20

* leg 3 on p2, its pre takes s0 of the next cycle straight from ser16
Xmain3 r3 p2 p0 main3 mainb3 vdd vss flop drive=28
Xpre3 s0 p2 p0 pre3 preb3 vdd vss flop drive=14
Xpost3 r2 p2 p0 post3 postb3 vdd vss flop drive=20

* cursor streams, long-net estimate
Cpre0 pre0 vss {2f*wire*cfac}
Cpre1 pre1 vss {2f*wire*cfac}
Cpre2 pre2 vss {2f*wire*cfac}
Cpre3 pre3 vss {2f*wire*cfac}
Cpreb0 preb0 vss {2f*wire*cfac}
Cpreb1 preb1 vss {2f*wire*cfac}
Cpreb2 preb2 vss {2f*wire*cfac}
Cpreb3 preb3 vss {2f*wire*cfac}
Cmain0 main0 vss {2f*wire*cfac}
Cmain1 main1 vss {2f*wire*cfac}
Cmain2 main2 vss {2f*wire*cfac}
Cmain3 main3 vss {2f*wire*cfac}
Cmainb0 mainb0 vss {2f*wire*cfac}
Cmainb1 mainb1 vss {2f*wire*cfac}
Cmainb2 mainb2 vss {2f*wire*cfac}
Cmainb3 mainb3 vss {2f*wire*cfac}
Cpost0 post0 vss {2f*wire*cfac}
Cpost1 post1 vss {2f*wire*cfac}
Cpost2 post2 vss {2f*wire*cfac}
Cpost3 post3 vss {2f*wire*cfac}
Cpostb0 postb0 vss {2f*wire*cfac}
Cpostb1 postb1 vss {2f*wire*cfac}
Cpostb2 postb2 vss {2f*wire*cfac}
Cpostb3 postb3 vss {2f*wire*cfac}

.ends retime
