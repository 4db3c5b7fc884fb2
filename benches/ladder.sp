* ladder: resistance to codes 0, 76 and 127 from -20 to 100 C

* The ladder alone between the bench's 100 nA, drawn from the supply, and a
* copy of the core's diode MD, so that the same deck serves the drawn block's
* own configuration. The taps feed only gates in the macro and stay open here.
vsup vdd 0 {vdd}
iref vdd iref 100n
xladder iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68
+ t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91
+ t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 vg1 0
+ thermo_ladder
xmd1 vg1 vg1 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmd2 vg1 vg1 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58

* Solver settings
.option klu

.control
set wr_singlescale
dc temp -20 100 5
let temperature = "temp-sweep"
let lowest = (v(t0) - v(vg1)) / 100n
let centre = (v(t76) - v(vg1)) / 100n
let highest = (v(t127) - v(vg1)) / 100n
wrdata ladder.txt temperature lowest centre highest
.endc

.end
