* model_front: ladder, tap mux, core and integrator with VINT and IDLE held at mid-window
* Included by the model's block runs after the kit's header and the cells.

.csparam vddc={vdd}

vsup vdd 0 {vdd}
iref 0 iref 100n

* Trim word straight on the pins, so each bit can be altered
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 {vdd}
vt3 trim3 0 {vdd}
vt4 trim4 0 0
vt5 trim5 0 0
vt6 trim6 0 {vdd}

* ROT for DC runs, and two exchanges for the transient
vrot rot 0 dc 0 pwl(0 0 20u 0 20.01u {vdd} 220u {vdd} 220.01u 0)

xladder iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 
+ t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 
+ t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 
+ t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 
+ vg1 0 thermo_ladder
xtapmux vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 
+ t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 
+ t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 
+ t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 
+ vg2 thermo_tapmux
xcore vdd 0 vg1 vg2 rot iout_core ib_ota_core ib_cmph_core ib_cmpl_core ib_int_core thermo_core

* One ammeter on each core output
vmiout iout_core iout 0
vmota ib_ota_core ib_ota 0
vmcmph ib_cmph_core ib_cmph 0
vmcmpl ib_cmpl_core ib_cmpl 0
vmint ib_int_core ib_int 0

* Integrator charging, VINT and IDLE held where a ramp is halfway
xint vdd 0 iout ib_int vint idle chg dsc rst_n vl thermo_integrator
vvint vint 0 0.6
vidle idle 0 0.6
vchg chg 0 {vdd}
vdsc dsc 0 0
vrst rst_n 0 {vdd}
rvl vl 0 1meg

* The bias outputs into pfet diodes like the comparators' and the OTA's own
xlota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlcmph ib_cmph ib_cmph vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlcmpl ib_cmpl ib_cmpl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58

cwire_vg1 vg1 0 20f
cwire_vg2 vg2 0 20f
cwire_iout iout 0 15f

.option klu reltol=1e-5
.include lib/core_nodeset.sp
.nodeset v(xtapmux.m5_0)=0.44 v(xtapmux.m5_1)=0.44 v(xtapmux.m5_2)=0.44 v(xtapmux.m5_3)=0.44
+ v(xtapmux.m6_0)=0.44 v(xtapmux.m6_1)=0.44 v(vg2)=0.44
.nodeset v(xint.pa1)={vdd-0.216} v(xint.pa2)={vdd-0.218} v(xint.pa3)={vdd-0.218} v(iout)={vdd-1.074}
+ v(xint.src)=0.6 v(xint.snk)=0.6 v(xint.nin)=0.576 v(xint.na1)=0.160 v(xint.na2)=0.160
+ v(xint.vcn)=0.574 v(ib_int)={vdd-0.64} v(xint.rst)=0 v(ib_ota)={vdd-1.036}
+ v(ib_cmph)={vdd-1.036} v(ib_cmpl)={vdd-1.036}
