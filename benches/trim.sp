* trim: each code's I_OUT slope from 0 to 85 C, both rotation states

.csparam vddc={vdd}

* Supply and references
vsup vdd 0 {vdd}
iref 0 iref 100n

* Trim word from the swept code source, each bit through 1 kOhm
vcode code 0 0
btrim0 trim0s 0 v={vdd} * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
btrim1 trim1s 0 v={vdd} * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
btrim2 trim2s 0 v={vdd} * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
btrim3 trim3s 0 v={vdd} * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))
btrim4 trim4s 0 v={vdd} * (floor(v(code) / 16 + 0.03125) - 2 * floor(v(code) / 32 + 0.015625))
btrim5 trim5s 0 v={vdd} * (floor(v(code) / 32 + 0.015625) - 2 * floor(v(code) / 64 + 0.0078125))
btrim6 trim6s 0 v={vdd} * floor(v(code) / 64 + 0.0078125)
rtrim0 trim0s trim0 1k
rtrim1 trim1s trim1 1k
rtrim2 trim2s trim2 1k
rtrim3 trim3s trim3 1k
rtrim4 trim4s trim4 1k
rtrim5 trim5s trim5 1k
rtrim6 trim6s trim6 1k

* Rotation through 1 kOhm
vrot rots 0 0
rrot rots rot 1k

* Front end
xladder iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68
+ t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91
+ t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 vg1 0
+ thermo_ladder
xtapmux vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11
+ t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80
+ t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102
+ t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121
+ t122 t123 t124 t125 t126 t127 vg2 thermo_tapmux
xcore vdd 0 vg1 vg2 rot iout ib_ota ib_cmph ib_cmpl ib_int thermo_core

* Converter inputs, one pfet diode each, IOUT through an ammeter
xliout lout lout vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
vmout lout iout 0
xlota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlcmph ib_cmph ib_cmph vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlcmpl ib_cmpl ib_cmpl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlint ib_int ib_int vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Solver settings
* A step between codes is about 0.7% of a slope that is itself the difference
* of two currents, so the currents are solved to about 1e-8 of their value.
* Ten times tighter does not converge.
.option klu reltol=1e-7 abstol=1e-15 vntol=1e-9
.include lib/core_nodeset.sp
.nodeset v(xtapmux.m5_0)=0.44 v(xtapmux.m5_1)=0.44 v(xtapmux.m5_2)=0.44 v(xtapmux.m5_3)=0.44
+ v(xtapmux.m6_0)=0.44 v(xtapmux.m6_1)=0.44 v(vg2)=0.44

.control
set wr_singlescale
set appendwrite

* Each code at 0 and 85 C in both rotation states, then in one state with
* every tolerance ten times looser, whose difference bounds the figures'
* resolution
foreach state 0 1
  if $state = 0
    alter vrot dc = 0
  else
    alter vrot dc = $&vddc
  end
  foreach celsius 0 85
    option temp = $celsius
    dc vcode 0 127 1
    let rotation = 0 * v(code) + $state
    let temperature = 0 * v(code) + $celsius
    wrdata trim.txt v(code) rotation temperature i(vmout)
  end
end
alter vrot dc = 0
option reltol=1e-6 abstol=1e-14 vntol=1e-8
foreach celsius 0 85
  option temp = $celsius
  dc vcode 0 127 1
  let rotation = 0 * v(code)
  let temperature = 0 * v(code) + $celsius
  wrdata trim_loose.txt v(code) rotation temperature i(vmout)
end
.endc

.end
