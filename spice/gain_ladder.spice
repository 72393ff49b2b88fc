* ----------------------------------------------------------------------------
* gain_ladder.spice    RL1, RL2 string, tap switches and decoder
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Decoder gates
* ----------------------------------------------------------------------------

.subckt gain_ladder_inv VDD VSS IN OUT
* minimum gate, static inputs
Xp         OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn         OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gain_ladder_inv

.subckt gain_ladder_nand3 VDD VSS A B C OUT
* three in series, 0.84 keeps the fall near the inverter's
Xna        OUT A stack1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb        stack1 B stack2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnc        stack2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum pull-up, static inputs
Xpa        OUT A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpb        OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpc        OUT C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends gain_ladder_nand3

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------

.subckt gain_ladder VDD VSS A1 A2 V1 V2 GAIN0 GAIN1 GAIN2

* Code inputs, true and complement
Xgain_n0   VDD VSS GAIN0 gain0_n gain_ladder_inv
Xgain_n1   VDD VSS GAIN1 gain1_n gain_ladder_inv
Xgain_n2   VDD VSS GAIN2 gain2_n gain_ladder_inv

* One-hot select, exactly one force switch closed for every code
Xnand0     VDD VSS gain0_n gain1_n gain2_n select0_n gain_ladder_nand3
Xselect0   VDD VSS select0_n select0 gain_ladder_inv
Xnand1     VDD VSS GAIN0 gain1_n gain2_n select1_n gain_ladder_nand3
Xselect1   VDD VSS select1_n select1 gain_ladder_inv
Xnand2     VDD VSS gain0_n GAIN1 gain2_n select2_n gain_ladder_nand3
Xselect2   VDD VSS select2_n select2 gain_ladder_inv
Xnand3     VDD VSS GAIN0 GAIN1 gain2_n select3_n gain_ladder_nand3
Xselect3   VDD VSS select3_n select3 gain_ladder_inv
Xnand4     VDD VSS gain0_n gain1_n GAIN2 select4_n gain_ladder_nand3
Xselect4   VDD VSS select4_n select4 gain_ladder_inv
Xnand5     VDD VSS GAIN0 gain1_n GAIN2 select5_n gain_ladder_nand3
Xselect5   VDD VSS select5_n select5 gain_ladder_inv
Xnand6     VDD VSS gain0_n GAIN1 GAIN2 select6_n gain_ladder_nand3
Xselect6   VDD VSS select6_n select6 gain_ladder_inv
Xnand7     VDD VSS GAIN0 GAIN1 GAIN2 select7_n gain_ladder_nand3
Xselect7   VDD VSS select7_n select7 gain_ladder_inv

* RL1, 120 units of Ru = 1.667 kohm
* 1.41 x 6.03 um gives 1.667 kohm at tt, wide for matching
XRL1_001 A1 rl1_1 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_002 rl1_1 rl1_2 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_003 rl1_2 rl1_3 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_004 rl1_3 rl1_4 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_005 rl1_4 rl1_5 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_006 rl1_5 rl1_6 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_007 rl1_6 rl1_7 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_008 rl1_7 rl1_8 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_009 rl1_8 rl1_9 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_010 rl1_9 rl1_10 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_011 rl1_10 rl1_11 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_012 rl1_11 rl1_12 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_013 rl1_12 rl1_13 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_014 rl1_13 rl1_14 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_015 rl1_14 rl1_15 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_016 rl1_15 rl1_16 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_017 rl1_16 rl1_17 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_018 rl1_17 rl1_18 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_019 rl1_18 rl1_19 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_020 rl1_19 rl1_20 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_021 rl1_20 rl1_21 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_022 rl1_21 rl1_22 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_023 rl1_22 rl1_23 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_024 rl1_23 rl1_24 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_025 rl1_24 rl1_25 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_026 rl1_25 rl1_26 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_027 rl1_26 rl1_27 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_028 rl1_27 rl1_28 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_029 rl1_28 rl1_29 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_030 rl1_29 rl1_30 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_031 rl1_30 rl1_31 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_032 rl1_31 rl1_32 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_033 rl1_32 rl1_33 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_034 rl1_33 rl1_34 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_035 rl1_34 rl1_35 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_036 rl1_35 rl1_36 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_037 rl1_36 rl1_37 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_038 rl1_37 rl1_38 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_039 rl1_38 rl1_39 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_040 rl1_39 rl1_40 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_041 rl1_40 rl1_41 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_042 rl1_41 rl1_42 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_043 rl1_42 rl1_43 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_044 rl1_43 rl1_44 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_045 rl1_44 rl1_45 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_046 rl1_45 rl1_46 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_047 rl1_46 rl1_47 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_048 rl1_47 rl1_48 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_049 rl1_48 rl1_49 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_050 rl1_49 rl1_50 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_051 rl1_50 rl1_51 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_052 rl1_51 rl1_52 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_053 rl1_52 rl1_53 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_054 rl1_53 rl1_54 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_055 rl1_54 rl1_55 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_056 rl1_55 rl1_56 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_057 rl1_56 rl1_57 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_058 rl1_57 rl1_58 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_059 rl1_58 rl1_59 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_060 rl1_59 rl1_60 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_061 rl1_60 rl1_61 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_062 rl1_61 rl1_62 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_063 rl1_62 rl1_63 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_064 rl1_63 rl1_64 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_065 rl1_64 rl1_65 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_066 rl1_65 rl1_66 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_067 rl1_66 rl1_67 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_068 rl1_67 rl1_68 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_069 rl1_68 rl1_69 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_070 rl1_69 rl1_70 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_071 rl1_70 rl1_71 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_072 rl1_71 rl1_72 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_073 rl1_72 rl1_73 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_074 rl1_73 rl1_74 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_075 rl1_74 rl1_75 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_076 rl1_75 rl1_76 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_077 rl1_76 rl1_77 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_078 rl1_77 rl1_78 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_079 rl1_78 rl1_79 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_080 rl1_79 rl1_80 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_081 rl1_80 rl1_81 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_082 rl1_81 rl1_82 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_083 rl1_82 rl1_83 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_084 rl1_83 rl1_84 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_085 rl1_84 rl1_85 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_086 rl1_85 rl1_86 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_087 rl1_86 rl1_87 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_088 rl1_87 rl1_88 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_089 rl1_88 rl1_89 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_090 rl1_89 rl1_90 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_091 rl1_90 rl1_91 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_092 rl1_91 rl1_92 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_093 rl1_92 rl1_93 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_094 rl1_93 rl1_94 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_095 rl1_94 rl1_95 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_096 rl1_95 rl1_96 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_097 rl1_96 rl1_97 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_098 rl1_97 rl1_98 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_099 rl1_98 rl1_99 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_100 rl1_99 rl1_100 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_101 rl1_100 rl1_101 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_102 rl1_101 rl1_102 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_103 rl1_102 rl1_103 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_104 rl1_103 rl1_104 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_105 rl1_104 rl1_105 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_106 rl1_105 rl1_106 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_107 rl1_106 rl1_107 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_108 rl1_107 rl1_108 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_109 rl1_108 rl1_109 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_110 rl1_109 rl1_110 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_111 rl1_110 rl1_111 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_112 rl1_111 rl1_112 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_113 rl1_112 rl1_113 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_114 rl1_113 rl1_114 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_115 rl1_114 rl1_115 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_116 rl1_115 rl1_116 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_117 rl1_116 rl1_117 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_118 rl1_117 rl1_118 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_119 rl1_118 rl1_119 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL1_120 rl1_119 VSS VSS sky130_fd_pr__res_high_po_1p41 l=6.03

* RL2 string, 12 units, tap k is k units above VSS
* same unit as RL1, so M = 120/k
* A2 is the top of the string, so it keeps a return while VDD is absent and
* every force switch is off. All of APD2's current still flows through the k
* units below the selected tap, so the sensed ratio does not change.
XRL2_12   A2 tap11 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL2_11   tap11 tap10 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL2_10   tap10 tap9 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL2_09   tap9 tap8 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL2_08   tap8 tap7 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL2_07   tap7 tap6 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL2_06   tap6 tap5 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL2_05   tap5 tap4 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL2_04   tap4 tap3 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL2_03   tap3 tap2 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL2_02   tap2 tap1 VSS sky130_fd_pr__res_high_po_1p41 l=6.03
XRL2_01   tap1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=6.03

* Force switches, A2 to the selected tap
* Code 0 needs none, because tap 12 is A2 itself.
* W/L 33 keeps the drop near 10 mV at 60 uA, ss_cold, VDD 1.62 V
Xforce1    A2 select1 tap10 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xforce2    A2 select2 tap8 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xforce3    A2 select3 tap6 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xforce4    A2 select4 tap5 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xforce5    A2 select5 tap4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xforce6    A2 select6 tap3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xforce7    A2 select7 tap2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Sense switches, no DC current, so their resistance is outside the ratio
* 1 um keeps the tap RC below 1 ns into the comparator gates
Xsense0    V2 select0 A2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsense1    V2 select1 tap10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsense2    V2 select2 tap8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsense3    V2 select3 tap6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsense4    V2 select4 tap5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsense5    V2 select5 tap4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsense6    V2 select6 tap3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsense7    V2 select7 tap2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* V1 sense, always on, matches the V2 path into the comparator
Xsense_v1  V1 VDD A1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads, A1 and A2 pads to the ladder, taps to the comparator
Cwire_a1   A1 VSS 5f
Cwire_a2   A2 VSS 5f
Cwire_v1   V1 VSS 3f
Cwire_v2   V2 VSS 3f

.ends gain_ladder
