* thermo_analog: the sensor's analog part, as the benches include it

.subckt thermo_analog VDD VSS IREF VREFC RST_N ROT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 DIR

* Ladder and tap mux
xladder IREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23
+ T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64 T65 T66 T67 T68 T69 T70 T71
+ T72 T73 T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95
+ T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 T113 T114 T115
+ T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127 VG1 VSS thermo_ladder
xtapmux VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12
+ T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36
+ T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60
+ T61 T62 T63 T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84
+ T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95 T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106
+ T107 T108 T109 T110 T111 T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125
+ T126 T127 VG2 thermo_tapmux

* Translinear core
xcore VDD VSS VG1 VG2 ROT IOUT IB_OTA IB_CMPH IB_CMPL IB_INT thermo_core

* Window references
xdivider VSS VREFC VL thermo_divider

* Integrator and its buffer
xintegrator VDD VSS IOUT IB_INT VINT IDLE CHG DSC RST_N VL thermo_integrator
xota VDD VSS VINT IDLE IDLE IB_OTA thermo_ota

* Window comparators and latch
xcomparator_vh VDD VSS VINT VREFC IB_CMPH ROT RESET_N thermo_comparator_vh
xcomparator_vl VDD VSS VINT VL IB_CMPL ROT SET_N thermo_comparator_vl
xlatch VDD VSS SET_N RESET_N RST_N DIR CHG DSC thermo_latch

* Wire estimates between blocks
cwire_vg1 VG1 VSS 20f
cwire_vg2 VG2 VSS 20f
cwire_iout IOUT VSS 15f
cwire_vint VINT VSS 20f
cwire_idle IDLE VSS 10f
cwire_vl VL VSS 10f
cwire_vrefc VREFC VSS 10f
cwire_set SET_N VSS 5f
cwire_reset RESET_N VSS 5f
cwire_chg CHG VSS 5f
cwire_dsc DSC VSS 5f
cwire_ib_ota IB_OTA VSS 10f
cwire_ib_cmph IB_CMPH VSS 10f
cwire_ib_cmpl IB_CMPL VSS 10f
cwire_ib_int IB_INT VSS 10f
cwire_rot ROT VSS 10f

.ends thermo_analog
