* wirereduce.spice: net clk written by wirereduce (wirereduce.spice.write_spice)
* node names: INSTANCE:PIN and NET:N with ':' written as '__'; ground is 0
* driver drv:GCLK ICGx2_ASAP7_75t_SL
* sink s0:CLK s0 DFFHQNx1_ASAP7_75t_R CLK
* sink s1:CLK s1 DHLx1_ASAP7_75t_L CLK
* sink s2:CLK s2 DLLx1_ASAP7_75t_R CLK
* sink s3:CLK s3 SDFHx1_ASAP7_75t_R CLK
* sink s4:CLK s4 DFFASRHQNx1_ASAP7_75t_SL CLK
* sink s5:CLK s5 DFFHQNx1_ASAP7_75t_R CLK
* sink s6:CLK s6 DHLx1_ASAP7_75t_L CLK
* sink s7:CLK s7 DLLx1_ASAP7_75t_R CLK
* sink s8:CLK s8 SDFHx1_ASAP7_75t_R CLK
* sink s9:CLK s9 DFFASRHQNx1_ASAP7_75t_SL CLK
* sink s10:CLK s10 DFFHQNx1_ASAP7_75t_R CLK
* sink s11:CLK s11 DHLx1_ASAP7_75t_L CLK
* sink s12:CLK s12 DLLx1_ASAP7_75t_R CLK
* sink s13:CLK s13 SDFHx1_ASAP7_75t_R CLK
* sink s14:CLK s14 DFFASRHQNx1_ASAP7_75t_SL CLK
* sink s15:CLK s15 DFFHQNx1_ASAP7_75t_R CLK
* sink s16:CLK s16 DHLx1_ASAP7_75t_L CLK
* sink s17:CLK s17 DLLx1_ASAP7_75t_R CLK
* sink s18:CLK s18 SDFHx1_ASAP7_75t_R CLK
* sink s19:CLK s19 DFFASRHQNx1_ASAP7_75t_SL CLK
* sink s20:CLK s20 DFFHQNx1_ASAP7_75t_R CLK
* sink s21:CLK s21 DHLx1_ASAP7_75t_L CLK
* sink s22:CLK s22 DLLx1_ASAP7_75t_R CLK
* sink s23:CLK s23 SDFHx1_ASAP7_75t_R CLK
* sink s24:CLK s24 DFFASRHQNx1_ASAP7_75t_SL CLK
* sink s25:CLK s25 DFFHQNx1_ASAP7_75t_R CLK
* sink s26:CLK s26 DHLx1_ASAP7_75t_L CLK
* sink s27:CLK s27 DLLx1_ASAP7_75t_R CLK
* sink s28:CLK s28 SDFHx1_ASAP7_75t_R CLK
* sink s29:CLK s29 DFFASRHQNx1_ASAP7_75t_SL CLK
* sink s30:CLK s30 DFFHQNx1_ASAP7_75t_R CLK
* sink s31:CLK s31 DHLx1_ASAP7_75t_L CLK
* sink s32:CLK s32 DLLx1_ASAP7_75t_R CLK
* sink s33:CLK s33 SDFHx1_ASAP7_75t_R CLK
* sink s34:CLK s34 DFFASRHQNx1_ASAP7_75t_SL CLK
* sink s35:CLK s35 DFFHQNx1_ASAP7_75t_R CLK
* sink s36:CLK s36 DHLx1_ASAP7_75t_L CLK
* sink s37:CLK s37 DLLx1_ASAP7_75t_R CLK
* sink s38:CLK s38 SDFHx1_ASAP7_75t_R CLK
* sink s39:CLK s39 DFFASRHQNx1_ASAP7_75t_SL CLK
* sink s40:CLK s40 DFFHQNx1_ASAP7_75t_R CLK
* sink s41:CLK s41 DHLx1_ASAP7_75t_L CLK
* sink s42:CLK s42 DLLx1_ASAP7_75t_R CLK
* sink s43:CLK s43 SDFHx1_ASAP7_75t_R CLK
* sink s44:CLK s44 DFFASRHQNx1_ASAP7_75t_SL CLK
* sink s45:CLK s45 DFFHQNx1_ASAP7_75t_R CLK
* sink s46:CLK s46 DHLx1_ASAP7_75t_L CLK
* sink s47:CLK s47 DLLx1_ASAP7_75t_R CLK
* sink s48:CLK s48 SDFHx1_ASAP7_75t_R CLK
* sink s49:CLK s49 DFFASRHQNx1_ASAP7_75t_SL CLK
* sink s50:CLK s50 DFFHQNx1_ASAP7_75t_R CLK
* sink s51:CLK s51 DHLx1_ASAP7_75t_L CLK
* sink s52:CLK s52 DLLx1_ASAP7_75t_R CLK
* sink s53:CLK s53 SDFHx1_ASAP7_75t_R CLK
* sink s54:CLK s54 DFFASRHQNx1_ASAP7_75t_SL CLK
* sink s55:CLK s55 DFFHQNx1_ASAP7_75t_R CLK
* sink s56:CLK s56 DHLx1_ASAP7_75t_L CLK
* sink s57:CLK s57 DLLx1_ASAP7_75t_R CLK
* sink s58:CLK s58 SDFHx1_ASAP7_75t_R CLK
* sink s59:CLK s59 DFFASRHQNx1_ASAP7_75t_SL CLK
* sink s60:CLK s60 DFFHQNx1_ASAP7_75t_R CLK
* sink s61:CLK s61 DHLx1_ASAP7_75t_L CLK
* sink s62:CLK s62 DLLx1_ASAP7_75t_R CLK
* sink s63:CLK s63 SDFHx1_ASAP7_75t_R CLK
* coord drv:GCLK 0.0 0.0
* coord clk:1 -30.0 0.0
* coord clk:2 30.0 0.0
* coord clk:3 -15.0 0.0
* coord clk:4 15.0 0.0
* coord clk:5 -30.0 -30.0
* coord clk:6 -30.0 -15.0
* coord clk:7 -30.0 30.0
* coord clk:8 -30.0 15.0
* coord clk:9 30.0 -30.0
* coord clk:10 30.0 -15.0
* coord clk:11 30.0 30.0
* coord clk:12 30.0 15.0
* coord clk:13 -45.0 -30.0
* coord clk:14 -15.0 -30.0
* coord clk:15 -37.5 -30.0
* coord clk:16 -22.5 -30.0
* coord clk:17 -45.0 -45.0
* coord clk:18 -45.0 -37.5
* coord clk:19 -45.0 -15.0
* coord clk:20 -45.0 -22.5
* coord clk:21 -15.0 -45.0
* coord clk:22 -15.0 -37.5
* coord clk:23 -15.0 -15.0
* coord clk:24 -15.0 -22.5
* coord clk:25 -45.0 30.0
* coord clk:26 -15.0 30.0
* coord clk:27 -37.5 30.0
* coord clk:28 -22.5 30.0
* coord clk:29 -45.0 15.0
* coord clk:30 -45.0 22.5
* coord clk:31 -45.0 45.0
* coord clk:32 -45.0 37.5
* coord clk:33 -15.0 15.0
* coord clk:34 -15.0 22.5
* coord clk:35 -15.0 45.0
* coord clk:36 -15.0 37.5
* coord clk:37 15.0 -30.0
* coord clk:38 45.0 -30.0
* coord clk:39 22.5 -30.0
* coord clk:40 37.5 -30.0
* coord clk:41 15.0 -45.0
* coord clk:42 15.0 -37.5
* coord clk:43 15.0 -15.0
* coord clk:44 15.0 -22.5
* coord clk:45 45.0 -45.0
* coord clk:46 45.0 -37.5
* coord clk:47 45.0 -15.0
* coord clk:48 45.0 -22.5
* coord clk:49 15.0 30.0
* coord clk:50 45.0 30.0
* coord clk:51 22.5 30.0
* coord clk:52 37.5 30.0
* coord clk:53 15.0 15.0
* coord clk:54 15.0 22.5
* coord clk:55 15.0 45.0
* coord clk:56 15.0 37.5
* coord clk:57 45.0 15.0
* coord clk:58 45.0 22.5
* coord clk:59 45.0 45.0
* coord clk:60 45.0 37.5
* coord clk:61 -52.5 -45.0
* coord clk:62 -37.5 -45.0
* coord clk:63 -48.75 -45.0
* coord clk:64 -41.25 -45.0
* coord s0:CLK -52.5 -52.5
* coord clk:65 -52.5 -48.75
* coord s1:CLK -52.5 -37.5
* coord clk:66 -52.5 -41.25
* coord s2:CLK -37.5 -52.5
* coord clk:67 -37.5 -48.75
* coord s3:CLK -37.5 -37.5
* coord clk:68 -37.5 -41.25
* coord clk:69 -52.5 -15.0
* coord clk:70 -37.5 -15.0
* coord clk:71 -48.75 -15.0
* coord clk:72 -41.25 -15.0
* coord s4:CLK -52.5 -22.5
* coord clk:73 -52.5 -18.75
* coord s5:CLK -52.5 -7.5
* coord clk:74 -52.5 -11.25
* coord s6:CLK -37.5 -22.5
* coord clk:75 -37.5 -18.75
* coord s7:CLK -37.5 -7.5
* coord clk:76 -37.5 -11.25
* coord clk:77 -22.5 -45.0
* coord clk:78 -7.5 -45.0
* coord clk:79 -18.75 -45.0
* coord clk:80 -11.25 -45.0
* coord s8:CLK -22.5 -52.5
* coord clk:81 -22.5 -48.75
* coord s9:CLK -22.5 -37.5
* coord clk:82 -22.5 -41.25
* coord s10:CLK -7.5 -52.5
* coord clk:83 -7.5 -48.75
* coord s11:CLK -7.5 -37.5
* coord clk:84 -7.5 -41.25
* coord clk:85 -22.5 -15.0
* coord clk:86 -7.5 -15.0
* coord clk:87 -18.75 -15.0
* coord clk:88 -11.25 -15.0
* coord s12:CLK -22.5 -22.5
* coord clk:89 -22.5 -18.75
* coord s13:CLK -22.5 -7.5
* coord clk:90 -22.5 -11.25
* coord s14:CLK -7.5 -22.5
* coord clk:91 -7.5 -18.75
* coord s15:CLK -7.5 -7.5
* coord clk:92 -7.5 -11.25
* coord clk:93 -52.5 15.0
* coord clk:94 -37.5 15.0
* coord clk:95 -48.75 15.0
* coord clk:96 -41.25 15.0
* coord s16:CLK -52.5 7.5
* coord clk:97 -52.5 11.25
* coord s17:CLK -52.5 22.5
* coord clk:98 -52.5 18.75
* coord s18:CLK -37.5 7.5
* coord clk:99 -37.5 11.25
* coord s19:CLK -37.5 22.5
* coord clk:100 -37.5 18.75
* coord clk:101 -52.5 45.0
* coord clk:102 -37.5 45.0
* coord clk:103 -48.75 45.0
* coord clk:104 -41.25 45.0
* coord s20:CLK -52.5 37.5
* coord clk:105 -52.5 41.25
* coord s21:CLK -52.5 52.5
* coord clk:106 -52.5 48.75
* coord s22:CLK -37.5 37.5
* coord clk:107 -37.5 41.25
* coord s23:CLK -37.5 52.5
* coord clk:108 -37.5 48.75
* coord clk:109 -22.5 15.0
* coord clk:110 -7.5 15.0
* coord clk:111 -18.75 15.0
* coord clk:112 -11.25 15.0
* coord s24:CLK -22.5 7.5
* coord clk:113 -22.5 11.25
* coord s25:CLK -22.5 22.5
* coord clk:114 -22.5 18.75
* coord s26:CLK -7.5 7.5
* coord clk:115 -7.5 11.25
* coord s27:CLK -7.5 22.5
* coord clk:116 -7.5 18.75
* coord clk:117 -22.5 45.0
* coord clk:118 -7.5 45.0
* coord clk:119 -18.75 45.0
* coord clk:120 -11.25 45.0
* coord s28:CLK -22.5 37.5
* coord clk:121 -22.5 41.25
* coord s29:CLK -22.5 52.5
* coord clk:122 -22.5 48.75
* coord s30:CLK -7.5 37.5
* coord clk:123 -7.5 41.25
* coord s31:CLK -7.5 52.5
* coord clk:124 -7.5 48.75
* coord clk:125 7.5 -45.0
* coord clk:126 22.5 -45.0
* coord clk:127 11.25 -45.0
* coord clk:128 18.75 -45.0
* coord s32:CLK 7.5 -52.5
* coord clk:129 7.5 -48.75
* coord s33:CLK 7.5 -37.5
* coord clk:130 7.5 -41.25
* coord s34:CLK 22.5 -52.5
* coord clk:131 22.5 -48.75
* coord s35:CLK 22.5 -37.5
* coord clk:132 22.5 -41.25
* coord clk:133 7.5 -15.0
* coord clk:134 22.5 -15.0
* coord clk:135 11.25 -15.0
* coord clk:136 18.75 -15.0
* coord s36:CLK 7.5 -22.5
* coord clk:137 7.5 -18.75
* coord s37:CLK 7.5 -7.5
* coord clk:138 7.5 -11.25
* coord s38:CLK 22.5 -22.5
* coord clk:139 22.5 -18.75
* coord s39:CLK 22.5 -7.5
* coord clk:140 22.5 -11.25
* coord clk:141 37.5 -45.0
* coord clk:142 52.5 -45.0
* coord clk:143 41.25 -45.0
* coord clk:144 48.75 -45.0
* coord s40:CLK 37.5 -52.5
* coord clk:145 37.5 -48.75
* coord s41:CLK 37.5 -37.5
* coord clk:146 37.5 -41.25
* coord s42:CLK 52.5 -52.5
* coord clk:147 52.5 -48.75
* coord s43:CLK 52.5 -37.5
* coord clk:148 52.5 -41.25
* coord clk:149 37.5 -15.0
* coord clk:150 52.5 -15.0
* coord clk:151 41.25 -15.0
* coord clk:152 48.75 -15.0
* coord s44:CLK 37.5 -22.5
* coord clk:153 37.5 -18.75
* coord s45:CLK 37.5 -7.5
* coord clk:154 37.5 -11.25
* coord s46:CLK 52.5 -22.5
* coord clk:155 52.5 -18.75
* coord s47:CLK 52.5 -7.5
* coord clk:156 52.5 -11.25
* coord clk:157 7.5 15.0
* coord clk:158 22.5 15.0
* coord clk:159 11.25 15.0
* coord clk:160 18.75 15.0
* coord s48:CLK 7.5 7.5
* coord clk:161 7.5 11.25
* coord s49:CLK 7.5 22.5
* coord clk:162 7.5 18.75
* coord s50:CLK 22.5 7.5
* coord clk:163 22.5 11.25
* coord s51:CLK 22.5 22.5
* coord clk:164 22.5 18.75
* coord clk:165 7.5 45.0
* coord clk:166 22.5 45.0
* coord clk:167 11.25 45.0
* coord clk:168 18.75 45.0
* coord s52:CLK 7.5 37.5
* coord clk:169 7.5 41.25
* coord s53:CLK 7.5 52.5
* coord clk:170 7.5 48.75
* coord s54:CLK 22.5 37.5
* coord clk:171 22.5 41.25
* coord s55:CLK 22.5 52.5
* coord clk:172 22.5 48.75
* coord clk:173 37.5 15.0
* coord clk:174 52.5 15.0
* coord clk:175 41.25 15.0
* coord clk:176 48.75 15.0
* coord s56:CLK 37.5 7.5
* coord clk:177 37.5 11.25
* coord s57:CLK 37.5 22.5
* coord clk:178 37.5 18.75
* coord s58:CLK 52.5 7.5
* coord clk:179 52.5 11.25
* coord s59:CLK 52.5 22.5
* coord clk:180 52.5 18.75
* coord clk:181 37.5 45.0
* coord clk:182 52.5 45.0
* coord clk:183 41.25 45.0
* coord clk:184 48.75 45.0
* coord s60:CLK 37.5 37.5
* coord clk:185 37.5 41.25
* coord s61:CLK 37.5 52.5
* coord clk:186 37.5 48.75
* coord s62:CLK 52.5 37.5
* coord clk:187 52.5 41.25
* coord s63:CLK 52.5 52.5
* coord clk:188 52.5 48.75
.subckt clk drv__GCLK s0__CLK s1__CLK s2__CLK s3__CLK s4__CLK s5__CLK s6__CLK s7__CLK s8__CLK s9__CLK s10__CLK s11__CLK s12__CLK s13__CLK s14__CLK s15__CLK s16__CLK s17__CLK s18__CLK s19__CLK s20__CLK s21__CLK s22__CLK s23__CLK s24__CLK s25__CLK s26__CLK s27__CLK s28__CLK s29__CLK s30__CLK s31__CLK s32__CLK s33__CLK s34__CLK s35__CLK s36__CLK s37__CLK s38__CLK s39__CLK s40__CLK s41__CLK s42__CLK s43__CLK s44__CLK s45__CLK s46__CLK s47__CLK s48__CLK s49__CLK s50__CLK s51__CLK s52__CLK s53__CLK s54__CLK s55__CLK s56__CLK s57__CLK s58__CLK s59__CLK s60__CLK s61__CLK s62__CLK s63__CLK
R1 drv__GCLK clk__3 770.9565
R2 clk__3 clk__1 770.9565
R3 drv__GCLK clk__4 770.9565
R4 clk__4 clk__2 770.9565
R5 clk__1 clk__6 770.9565
R6 clk__6 clk__5 770.9565
R7 clk__1 clk__8 770.9565
R8 clk__8 clk__7 770.9565
R9 clk__2 clk__10 770.9565
R10 clk__10 clk__9 770.9565
R11 clk__2 clk__12 770.9565
R12 clk__12 clk__11 770.9565
R13 clk__5 clk__15 385.47825
R14 clk__15 clk__13 385.47825
R15 clk__5 clk__16 385.47825
R16 clk__16 clk__14 385.47825
R17 clk__13 clk__18 385.47825
R18 clk__18 clk__17 385.47825
R19 clk__13 clk__20 385.47825
R20 clk__20 clk__19 385.47825
R21 clk__14 clk__22 385.47825
R22 clk__22 clk__21 385.47825
R23 clk__14 clk__24 385.47825
R24 clk__24 clk__23 385.47825
R25 clk__7 clk__27 385.47825
R26 clk__27 clk__25 385.47825
R27 clk__7 clk__28 385.47825
R28 clk__28 clk__26 385.47825
R29 clk__25 clk__30 385.47825
R30 clk__30 clk__29 385.47825
R31 clk__25 clk__32 385.47825
R32 clk__32 clk__31 385.47825
R33 clk__26 clk__34 385.47825
R34 clk__34 clk__33 385.47825
R35 clk__26 clk__36 385.47825
R36 clk__36 clk__35 385.47825
R37 clk__9 clk__39 385.47825
R38 clk__39 clk__37 385.47825
R39 clk__9 clk__40 385.47825
R40 clk__40 clk__38 385.47825
R41 clk__37 clk__42 385.47825
R42 clk__42 clk__41 385.47825
R43 clk__37 clk__44 385.47825
R44 clk__44 clk__43 385.47825
R45 clk__38 clk__46 385.47825
R46 clk__46 clk__45 385.47825
R47 clk__38 clk__48 385.47825
R48 clk__48 clk__47 385.47825
R49 clk__11 clk__51 385.47825
R50 clk__51 clk__49 385.47825
R51 clk__11 clk__52 385.47825
R52 clk__52 clk__50 385.47825
R53 clk__49 clk__54 385.47825
R54 clk__54 clk__53 385.47825
R55 clk__49 clk__56 385.47825
R56 clk__56 clk__55 385.47825
R57 clk__50 clk__58 385.47825
R58 clk__58 clk__57 385.47825
R59 clk__50 clk__60 385.47825
R60 clk__60 clk__59 385.47825
R61 clk__17 clk__63 192.739125
R62 clk__63 clk__61 192.739125
R63 clk__17 clk__64 192.739125
R64 clk__64 clk__62 192.739125
R65 clk__61 clk__65 192.739125
R66 clk__65 s0__CLK 192.739125
R67 clk__61 clk__66 192.739125
R68 clk__66 s1__CLK 192.739125
R69 clk__62 clk__67 192.739125
R70 clk__67 s2__CLK 192.739125
R71 clk__62 clk__68 192.739125
R72 clk__68 s3__CLK 192.739125
R73 clk__19 clk__71 192.739125
R74 clk__71 clk__69 192.739125
R75 clk__19 clk__72 192.739125
R76 clk__72 clk__70 192.739125
R77 clk__69 clk__73 192.739125
R78 clk__73 s4__CLK 192.739125
R79 clk__69 clk__74 192.739125
R80 clk__74 s5__CLK 192.739125
R81 clk__70 clk__75 192.739125
R82 clk__75 s6__CLK 192.739125
R83 clk__70 clk__76 192.739125
R84 clk__76 s7__CLK 192.739125
R85 clk__21 clk__79 192.739125
R86 clk__79 clk__77 192.739125
R87 clk__21 clk__80 192.739125
R88 clk__80 clk__78 192.739125
R89 clk__77 clk__81 192.739125
R90 clk__81 s8__CLK 192.739125
R91 clk__77 clk__82 192.739125
R92 clk__82 s9__CLK 192.739125
R93 clk__78 clk__83 192.739125
R94 clk__83 s10__CLK 192.739125
R95 clk__78 clk__84 192.739125
R96 clk__84 s11__CLK 192.739125
R97 clk__23 clk__87 192.739125
R98 clk__87 clk__85 192.739125
R99 clk__23 clk__88 192.739125
R100 clk__88 clk__86 192.739125
R101 clk__85 clk__89 192.739125
R102 clk__89 s12__CLK 192.739125
R103 clk__85 clk__90 192.739125
R104 clk__90 s13__CLK 192.739125
R105 clk__86 clk__91 192.739125
R106 clk__91 s14__CLK 192.739125
R107 clk__86 clk__92 192.739125
R108 clk__92 s15__CLK 192.739125
R109 clk__29 clk__95 192.739125
R110 clk__95 clk__93 192.739125
R111 clk__29 clk__96 192.739125
R112 clk__96 clk__94 192.739125
R113 clk__93 clk__97 192.739125
R114 clk__97 s16__CLK 192.739125
R115 clk__93 clk__98 192.739125
R116 clk__98 s17__CLK 192.739125
R117 clk__94 clk__99 192.739125
R118 clk__99 s18__CLK 192.739125
R119 clk__94 clk__100 192.739125
R120 clk__100 s19__CLK 192.739125
R121 clk__31 clk__103 192.739125
R122 clk__103 clk__101 192.739125
R123 clk__31 clk__104 192.739125
R124 clk__104 clk__102 192.739125
R125 clk__101 clk__105 192.739125
R126 clk__105 s20__CLK 192.739125
R127 clk__101 clk__106 192.739125
R128 clk__106 s21__CLK 192.739125
R129 clk__102 clk__107 192.739125
R130 clk__107 s22__CLK 192.739125
R131 clk__102 clk__108 192.739125
R132 clk__108 s23__CLK 192.739125
R133 clk__33 clk__111 192.739125
R134 clk__111 clk__109 192.739125
R135 clk__33 clk__112 192.739125
R136 clk__112 clk__110 192.739125
R137 clk__109 clk__113 192.739125
R138 clk__113 s24__CLK 192.739125
R139 clk__109 clk__114 192.739125
R140 clk__114 s25__CLK 192.739125
R141 clk__110 clk__115 192.739125
R142 clk__115 s26__CLK 192.739125
R143 clk__110 clk__116 192.739125
R144 clk__116 s27__CLK 192.739125
R145 clk__35 clk__119 192.739125
R146 clk__119 clk__117 192.739125
R147 clk__35 clk__120 192.739125
R148 clk__120 clk__118 192.739125
R149 clk__117 clk__121 192.739125
R150 clk__121 s28__CLK 192.739125
R151 clk__117 clk__122 192.739125
R152 clk__122 s29__CLK 192.739125
R153 clk__118 clk__123 192.739125
R154 clk__123 s30__CLK 192.739125
R155 clk__118 clk__124 192.739125
R156 clk__124 s31__CLK 192.739125
R157 clk__41 clk__127 192.739125
R158 clk__127 clk__125 192.739125
R159 clk__41 clk__128 192.739125
R160 clk__128 clk__126 192.739125
R161 clk__125 clk__129 192.739125
R162 clk__129 s32__CLK 192.739125
R163 clk__125 clk__130 192.739125
R164 clk__130 s33__CLK 192.739125
R165 clk__126 clk__131 192.739125
R166 clk__131 s34__CLK 192.739125
R167 clk__126 clk__132 192.739125
R168 clk__132 s35__CLK 192.739125
R169 clk__43 clk__135 192.739125
R170 clk__135 clk__133 192.739125
R171 clk__43 clk__136 192.739125
R172 clk__136 clk__134 192.739125
R173 clk__133 clk__137 192.739125
R174 clk__137 s36__CLK 192.739125
R175 clk__133 clk__138 192.739125
R176 clk__138 s37__CLK 192.739125
R177 clk__134 clk__139 192.739125
R178 clk__139 s38__CLK 192.739125
R179 clk__134 clk__140 192.739125
R180 clk__140 s39__CLK 192.739125
R181 clk__45 clk__143 192.739125
R182 clk__143 clk__141 192.739125
R183 clk__45 clk__144 192.739125
R184 clk__144 clk__142 192.739125
R185 clk__141 clk__145 192.739125
R186 clk__145 s40__CLK 192.739125
R187 clk__141 clk__146 192.739125
R188 clk__146 s41__CLK 192.739125
R189 clk__142 clk__147 192.739125
R190 clk__147 s42__CLK 192.739125
R191 clk__142 clk__148 192.739125
R192 clk__148 s43__CLK 192.739125
R193 clk__47 clk__151 192.739125
R194 clk__151 clk__149 192.739125
R195 clk__47 clk__152 192.739125
R196 clk__152 clk__150 192.739125
R197 clk__149 clk__153 192.739125
R198 clk__153 s44__CLK 192.739125
R199 clk__149 clk__154 192.739125
R200 clk__154 s45__CLK 192.739125
R201 clk__150 clk__155 192.739125
R202 clk__155 s46__CLK 192.739125
R203 clk__150 clk__156 192.739125
R204 clk__156 s47__CLK 192.739125
R205 clk__53 clk__159 192.739125
R206 clk__159 clk__157 192.739125
R207 clk__53 clk__160 192.739125
R208 clk__160 clk__158 192.739125
R209 clk__157 clk__161 192.739125
R210 clk__161 s48__CLK 192.739125
R211 clk__157 clk__162 192.739125
R212 clk__162 s49__CLK 192.739125
R213 clk__158 clk__163 192.739125
R214 clk__163 s50__CLK 192.739125
R215 clk__158 clk__164 192.739125
R216 clk__164 s51__CLK 192.739125
R217 clk__55 clk__167 192.739125
R218 clk__167 clk__165 192.739125
R219 clk__55 clk__168 192.739125
R220 clk__168 clk__166 192.739125
R221 clk__165 clk__169 192.739125
R222 clk__169 s52__CLK 192.739125
R223 clk__165 clk__170 192.739125
R224 clk__170 s53__CLK 192.739125
R225 clk__166 clk__171 192.739125
R226 clk__171 s54__CLK 192.739125
R227 clk__166 clk__172 192.739125
R228 clk__172 s55__CLK 192.739125
R229 clk__57 clk__175 192.739125
R230 clk__175 clk__173 192.739125
R231 clk__57 clk__176 192.739125
R232 clk__176 clk__174 192.739125
R233 clk__173 clk__177 192.739125
R234 clk__177 s56__CLK 192.739125
R235 clk__173 clk__178 192.739125
R236 clk__178 s57__CLK 192.739125
R237 clk__174 clk__179 192.739125
R238 clk__179 s58__CLK 192.739125
R239 clk__174 clk__180 192.739125
R240 clk__180 s59__CLK 192.739125
R241 clk__59 clk__183 192.739125
R242 clk__183 clk__181 192.739125
R243 clk__59 clk__184 192.739125
R244 clk__184 clk__182 192.739125
R245 clk__181 clk__185 192.739125
R246 clk__185 s60__CLK 192.739125
R247 clk__181 clk__186 192.739125
R248 clk__186 s61__CLK 192.739125
R249 clk__182 clk__187 192.739125
R250 clk__187 s62__CLK 192.739125
R251 clk__182 clk__188 192.739125
R252 clk__188 s63__CLK 192.739125
C1 drv__GCLK 0 2.168235e-15
C2 clk__3 0 2.168235e-15
C3 clk__1 0 3.2523525e-15
C4 clk__4 0 2.168235e-15
C5 clk__2 0 3.2523525e-15
C6 clk__6 0 2.168235e-15
C7 clk__5 0 2.168235e-15
C8 clk__8 0 2.168235e-15
C9 clk__7 0 2.168235e-15
C10 clk__10 0 2.168235e-15
C11 clk__9 0 2.168235e-15
C12 clk__12 0 2.168235e-15
C13 clk__11 0 2.168235e-15
C14 clk__15 0 1.0841175e-15
C15 clk__13 0 1.62617625e-15
C16 clk__16 0 1.0841175e-15
C17 clk__14 0 1.62617625e-15
C18 clk__18 0 1.0841175e-15
C19 clk__17 0 1.0841175e-15
C20 clk__20 0 1.0841175e-15
C21 clk__19 0 1.0841175e-15
C22 clk__22 0 1.0841175e-15
C23 clk__21 0 1.0841175e-15
C24 clk__24 0 1.0841175e-15
C25 clk__23 0 1.0841175e-15
C26 clk__27 0 1.0841175e-15
C27 clk__25 0 1.62617625e-15
C28 clk__28 0 1.0841175e-15
C29 clk__26 0 1.62617625e-15
C30 clk__30 0 1.0841175e-15
C31 clk__29 0 1.0841175e-15
C32 clk__32 0 1.0841175e-15
C33 clk__31 0 1.0841175e-15
C34 clk__34 0 1.0841175e-15
C35 clk__33 0 1.0841175e-15
C36 clk__36 0 1.0841175e-15
C37 clk__35 0 1.0841175e-15
C38 clk__39 0 1.0841175e-15
C39 clk__37 0 1.62617625e-15
C40 clk__40 0 1.0841175e-15
C41 clk__38 0 1.62617625e-15
C42 clk__42 0 1.0841175e-15
C43 clk__41 0 1.0841175e-15
C44 clk__44 0 1.0841175e-15
C45 clk__43 0 1.0841175e-15
C46 clk__46 0 1.0841175e-15
C47 clk__45 0 1.0841175e-15
C48 clk__48 0 1.0841175e-15
C49 clk__47 0 1.0841175e-15
C50 clk__51 0 1.0841175e-15
C51 clk__49 0 1.62617625e-15
C52 clk__52 0 1.0841175e-15
C53 clk__50 0 1.62617625e-15
C54 clk__54 0 1.0841175e-15
C55 clk__53 0 1.0841175e-15
C56 clk__56 0 1.0841175e-15
C57 clk__55 0 1.0841175e-15
C58 clk__58 0 1.0841175e-15
C59 clk__57 0 1.0841175e-15
C60 clk__60 0 1.0841175e-15
C61 clk__59 0 1.0841175e-15
C62 clk__63 0 5.4205875e-16
C63 clk__61 0 8.13088125e-16
C64 clk__64 0 5.4205875e-16
C65 clk__62 0 8.13088125e-16
C66 clk__65 0 5.4205875e-16
C67 s0__CLK 0 2.71029375e-16
C68 clk__66 0 5.4205875e-16
C69 s1__CLK 0 2.71029375e-16
C70 clk__67 0 5.4205875e-16
C71 s2__CLK 0 2.71029375e-16
C72 clk__68 0 5.4205875e-16
C73 s3__CLK 0 2.71029375e-16
C74 clk__71 0 5.4205875e-16
C75 clk__69 0 8.13088125e-16
C76 clk__72 0 5.4205875e-16
C77 clk__70 0 8.13088125e-16
C78 clk__73 0 5.4205875e-16
C79 s4__CLK 0 2.71029375e-16
C80 clk__74 0 5.4205875e-16
C81 s5__CLK 0 2.71029375e-16
C82 clk__75 0 5.4205875e-16
C83 s6__CLK 0 2.71029375e-16
C84 clk__76 0 5.4205875e-16
C85 s7__CLK 0 2.71029375e-16
C86 clk__79 0 5.4205875e-16
C87 clk__77 0 8.13088125e-16
C88 clk__80 0 5.4205875e-16
C89 clk__78 0 8.13088125e-16
C90 clk__81 0 5.4205875e-16
C91 s8__CLK 0 2.71029375e-16
C92 clk__82 0 5.4205875e-16
C93 s9__CLK 0 2.71029375e-16
C94 clk__83 0 5.4205875e-16
C95 s10__CLK 0 2.71029375e-16
C96 clk__84 0 5.4205875e-16
C97 s11__CLK 0 2.71029375e-16
C98 clk__87 0 5.4205875e-16
C99 clk__85 0 8.13088125e-16
C100 clk__88 0 5.4205875e-16
C101 clk__86 0 8.13088125e-16
C102 clk__89 0 5.4205875e-16
C103 s12__CLK 0 2.71029375e-16
C104 clk__90 0 5.4205875e-16
C105 s13__CLK 0 2.71029375e-16
C106 clk__91 0 5.4205875e-16
C107 s14__CLK 0 2.71029375e-16
C108 clk__92 0 5.4205875e-16
C109 s15__CLK 0 2.71029375e-16
C110 clk__95 0 5.4205875e-16
C111 clk__93 0 8.13088125e-16
C112 clk__96 0 5.4205875e-16
C113 clk__94 0 8.13088125e-16
C114 clk__97 0 5.4205875e-16
C115 s16__CLK 0 2.71029375e-16
C116 clk__98 0 5.4205875e-16
C117 s17__CLK 0 2.71029375e-16
C118 clk__99 0 5.4205875e-16
C119 s18__CLK 0 2.71029375e-16
C120 clk__100 0 5.4205875e-16
C121 s19__CLK 0 2.71029375e-16
C122 clk__103 0 5.4205875e-16
C123 clk__101 0 8.13088125e-16
C124 clk__104 0 5.4205875e-16
C125 clk__102 0 8.13088125e-16
C126 clk__105 0 5.4205875e-16
C127 s20__CLK 0 2.71029375e-16
C128 clk__106 0 5.4205875e-16
C129 s21__CLK 0 2.71029375e-16
C130 clk__107 0 5.4205875e-16
C131 s22__CLK 0 2.71029375e-16
C132 clk__108 0 5.4205875e-16
C133 s23__CLK 0 2.71029375e-16
C134 clk__111 0 5.4205875e-16
C135 clk__109 0 8.13088125e-16
C136 clk__112 0 5.4205875e-16
C137 clk__110 0 8.13088125e-16
C138 clk__113 0 5.4205875e-16
C139 s24__CLK 0 2.71029375e-16
C140 clk__114 0 5.4205875e-16
C141 s25__CLK 0 2.71029375e-16
C142 clk__115 0 5.4205875e-16
C143 s26__CLK 0 2.71029375e-16
C144 clk__116 0 5.4205875e-16
C145 s27__CLK 0 2.71029375e-16
C146 clk__119 0 5.4205875e-16
C147 clk__117 0 8.13088125e-16
C148 clk__120 0 5.4205875e-16
C149 clk__118 0 8.13088125e-16
C150 clk__121 0 5.4205875e-16
C151 s28__CLK 0 2.71029375e-16
C152 clk__122 0 5.4205875e-16
C153 s29__CLK 0 2.71029375e-16
C154 clk__123 0 5.4205875e-16
C155 s30__CLK 0 2.71029375e-16
C156 clk__124 0 5.4205875e-16
C157 s31__CLK 0 2.71029375e-16
C158 clk__127 0 5.4205875e-16
C159 clk__125 0 8.13088125e-16
C160 clk__128 0 5.4205875e-16
C161 clk__126 0 8.13088125e-16
C162 clk__129 0 5.4205875e-16
C163 s32__CLK 0 2.71029375e-16
C164 clk__130 0 5.4205875e-16
C165 s33__CLK 0 2.71029375e-16
C166 clk__131 0 5.4205875e-16
C167 s34__CLK 0 2.71029375e-16
C168 clk__132 0 5.4205875e-16
C169 s35__CLK 0 2.71029375e-16
C170 clk__135 0 5.4205875e-16
C171 clk__133 0 8.13088125e-16
C172 clk__136 0 5.4205875e-16
C173 clk__134 0 8.13088125e-16
C174 clk__137 0 5.4205875e-16
C175 s36__CLK 0 2.71029375e-16
C176 clk__138 0 5.4205875e-16
C177 s37__CLK 0 2.71029375e-16
C178 clk__139 0 5.4205875e-16
C179 s38__CLK 0 2.71029375e-16
C180 clk__140 0 5.4205875e-16
C181 s39__CLK 0 2.71029375e-16
C182 clk__143 0 5.4205875e-16
C183 clk__141 0 8.13088125e-16
C184 clk__144 0 5.4205875e-16
C185 clk__142 0 8.13088125e-16
C186 clk__145 0 5.4205875e-16
C187 s40__CLK 0 2.71029375e-16
C188 clk__146 0 5.4205875e-16
C189 s41__CLK 0 2.71029375e-16
C190 clk__147 0 5.4205875e-16
C191 s42__CLK 0 2.71029375e-16
C192 clk__148 0 5.4205875e-16
C193 s43__CLK 0 2.71029375e-16
C194 clk__151 0 5.4205875e-16
C195 clk__149 0 8.13088125e-16
C196 clk__152 0 5.4205875e-16
C197 clk__150 0 8.13088125e-16
C198 clk__153 0 5.4205875e-16
C199 s44__CLK 0 2.71029375e-16
C200 clk__154 0 5.4205875e-16
C201 s45__CLK 0 2.71029375e-16
C202 clk__155 0 5.4205875e-16
C203 s46__CLK 0 2.71029375e-16
C204 clk__156 0 5.4205875e-16
C205 s47__CLK 0 2.71029375e-16
C206 clk__159 0 5.4205875e-16
C207 clk__157 0 8.13088125e-16
C208 clk__160 0 5.4205875e-16
C209 clk__158 0 8.13088125e-16
C210 clk__161 0 5.4205875e-16
C211 s48__CLK 0 2.71029375e-16
C212 clk__162 0 5.4205875e-16
C213 s49__CLK 0 2.71029375e-16
C214 clk__163 0 5.4205875e-16
C215 s50__CLK 0 2.71029375e-16
C216 clk__164 0 5.4205875e-16
C217 s51__CLK 0 2.71029375e-16
C218 clk__167 0 5.4205875e-16
C219 clk__165 0 8.13088125e-16
C220 clk__168 0 5.4205875e-16
C221 clk__166 0 8.13088125e-16
C222 clk__169 0 5.4205875e-16
C223 s52__CLK 0 2.71029375e-16
C224 clk__170 0 5.4205875e-16
C225 s53__CLK 0 2.71029375e-16
C226 clk__171 0 5.4205875e-16
C227 s54__CLK 0 2.71029375e-16
C228 clk__172 0 5.4205875e-16
C229 s55__CLK 0 2.71029375e-16
C230 clk__175 0 5.4205875e-16
C231 clk__173 0 8.13088125e-16
C232 clk__176 0 5.4205875e-16
C233 clk__174 0 8.13088125e-16
C234 clk__177 0 5.4205875e-16
C235 s56__CLK 0 2.71029375e-16
C236 clk__178 0 5.4205875e-16
C237 s57__CLK 0 2.71029375e-16
C238 clk__179 0 5.4205875e-16
C239 s58__CLK 0 2.71029375e-16
C240 clk__180 0 5.4205875e-16
C241 s59__CLK 0 2.71029375e-16
C242 clk__183 0 5.4205875e-16
C243 clk__181 0 8.13088125e-16
C244 clk__184 0 5.4205875e-16
C245 clk__182 0 8.13088125e-16
C246 clk__185 0 5.4205875e-16
C247 s60__CLK 0 2.71029375e-16
C248 clk__186 0 5.4205875e-16
C249 s61__CLK 0 2.71029375e-16
C250 clk__187 0 5.4205875e-16
C251 s62__CLK 0 2.71029375e-16
C252 clk__188 0 5.4205875e-16
C253 s63__CLK 0 2.71029375e-16
.ends clk
