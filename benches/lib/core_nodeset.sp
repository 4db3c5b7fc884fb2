* Starting values for DC runs of thermo_core as instance xcore
* In the HSPICE-compatible mode that the kit needs, ngspice solves every DC
* point from cold, and the core then falls back to gmin stepping each time.
* These values (tt, 27 C, pfet side from VDD) bring a point down to about
* 17 Newton steps.
.nodeset v(xcore.a)=0.435 v(xcore.b)=0.070 v(xcore.c)=0.531 v(xcore.d)=0.073 v(xcore.d6)=0.174
+ v(xcore.dba)={vdd-1.043} v(xcore.dbb)={vdd-1.055} v(xcore.e)=0.469 v(xcore.f2)=0.521
+ v(xcore.f4)=0.556 v(xcore.g1)={vdd-1.043} v(xcore.g2)={vdd-1.054} v(xcore.gp)={vdd-0.976}
+ v(xcore.nd)=0.495 v(xcore.s1a)={vdd-0.210} v(xcore.s1d)={vdd-0.209} v(xcore.s1i)={vdd-0.209}
+ v(xcore.s1s)={vdd-0.209} v(xcore.s2c)={vdd-0.201} v(xcore.s2d)={vdd-0.201}
+ v(xcore.s2i)={vdd-0.201} v(xcore.s2s)={vdd-0.201} v(xcore.s5)={vdd-0.213} v(xcore.sbh)=0.202
+ v(xcore.sbi)=0.202 v(xcore.sbl)=0.202 v(xcore.sbo)=0.202 v(xcore.sn)={vdd-0.213}
+ v(xcore.snd)=0.199 v(xcore.sns)=0.199 v(xcore.sp)={vdd-0.212} v(xcore.vcn)=0.673
+ v(xcore.vcp)={vdd-1.159} v(xcore.dma)=0.170 v(xcore.dmb)=0.170 v(xcore.sref)=0.170
+ v(xcore.sux)={vdd}
