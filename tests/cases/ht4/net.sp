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
* coord drv:GCLK 0.0 0.0
* coord clk:1 -25.0 0.0
* coord clk:2 25.0 0.0
* coord clk:3 -6.25 0.0
* coord clk:4 -12.5 0.0
* coord clk:5 -18.75 0.0
* coord clk:6 6.25 0.0
* coord clk:7 12.5 0.0
* coord clk:8 18.75 0.0
* coord clk:9 -25.0 -25.0
* coord clk:10 -25.0 -6.25
* coord clk:11 -25.0 -12.5
* coord clk:12 -25.0 -18.75
* coord clk:13 -25.0 25.0
* coord clk:14 -25.0 6.25
* coord clk:15 -25.0 12.5
* coord clk:16 -25.0 18.75
* coord clk:17 25.0 -25.0
* coord clk:18 25.0 -6.25
* coord clk:19 25.0 -12.5
* coord clk:20 25.0 -18.75
* coord clk:21 25.0 25.0
* coord clk:22 25.0 6.25
* coord clk:23 25.0 12.5
* coord clk:24 25.0 18.75
* coord clk:25 -37.5 -25.0
* coord clk:26 -12.5 -25.0
* coord clk:27 -28.125 -25.0
* coord clk:28 -31.25 -25.0
* coord clk:29 -34.375 -25.0
* coord clk:30 -21.875 -25.0
* coord clk:31 -18.75 -25.0
* coord clk:32 -15.625 -25.0
* coord s0:CLK -37.5 -37.5
* coord clk:33 -37.5 -28.125
* coord clk:34 -37.5 -31.25
* coord clk:35 -37.5 -34.375
* coord s1:CLK -37.5 -12.5
* coord clk:36 -37.5 -21.875
* coord clk:37 -37.5 -18.75
* coord clk:38 -37.5 -15.625
* coord s2:CLK -12.5 -37.5
* coord clk:39 -12.5 -28.125
* coord clk:40 -12.5 -31.25
* coord clk:41 -12.5 -34.375
* coord s3:CLK -12.5 -12.5
* coord clk:42 -12.5 -21.875
* coord clk:43 -12.5 -18.75
* coord clk:44 -12.5 -15.625
* coord clk:45 -37.5 25.0
* coord clk:46 -12.5 25.0
* coord clk:47 -28.125 25.0
* coord clk:48 -31.25 25.0
* coord clk:49 -34.375 25.0
* coord clk:50 -21.875 25.0
* coord clk:51 -18.75 25.0
* coord clk:52 -15.625 25.0
* coord s4:CLK -37.5 12.5
* coord clk:53 -37.5 21.875
* coord clk:54 -37.5 18.75
* coord clk:55 -37.5 15.625
* coord s5:CLK -37.5 37.5
* coord clk:56 -37.5 28.125
* coord clk:57 -37.5 31.25
* coord clk:58 -37.5 34.375
* coord s6:CLK -12.5 12.5
* coord clk:59 -12.5 21.875
* coord clk:60 -12.5 18.75
* coord clk:61 -12.5 15.625
* coord s7:CLK -12.5 37.5
* coord clk:62 -12.5 28.125
* coord clk:63 -12.5 31.25
* coord clk:64 -12.5 34.375
* coord clk:65 12.5 -25.0
* coord clk:66 37.5 -25.0
* coord clk:67 21.875 -25.0
* coord clk:68 18.75 -25.0
* coord clk:69 15.625 -25.0
* coord clk:70 28.125 -25.0
* coord clk:71 31.25 -25.0
* coord clk:72 34.375 -25.0
* coord s8:CLK 12.5 -37.5
* coord clk:73 12.5 -28.125
* coord clk:74 12.5 -31.25
* coord clk:75 12.5 -34.375
* coord s9:CLK 12.5 -12.5
* coord clk:76 12.5 -21.875
* coord clk:77 12.5 -18.75
* coord clk:78 12.5 -15.625
* coord s10:CLK 37.5 -37.5
* coord clk:79 37.5 -28.125
* coord clk:80 37.5 -31.25
* coord clk:81 37.5 -34.375
* coord s11:CLK 37.5 -12.5
* coord clk:82 37.5 -21.875
* coord clk:83 37.5 -18.75
* coord clk:84 37.5 -15.625
* coord clk:85 12.5 25.0
* coord clk:86 37.5 25.0
* coord clk:87 21.875 25.0
* coord clk:88 18.75 25.0
* coord clk:89 15.625 25.0
* coord clk:90 28.125 25.0
* coord clk:91 31.25 25.0
* coord clk:92 34.375 25.0
* coord s12:CLK 12.5 12.5
* coord clk:93 12.5 21.875
* coord clk:94 12.5 18.75
* coord clk:95 12.5 15.625
* coord s13:CLK 12.5 37.5
* coord clk:96 12.5 28.125
* coord clk:97 12.5 31.25
* coord clk:98 12.5 34.375
* coord s14:CLK 37.5 12.5
* coord clk:99 37.5 21.875
* coord clk:100 37.5 18.75
* coord clk:101 37.5 15.625
* coord s15:CLK 37.5 37.5
* coord clk:102 37.5 28.125
* coord clk:103 37.5 31.25
* coord clk:104 37.5 34.375
.subckt clk drv__GCLK s0__CLK s1__CLK s2__CLK s3__CLK s4__CLK s5__CLK s6__CLK s7__CLK s8__CLK s9__CLK s10__CLK s11__CLK s12__CLK s13__CLK s14__CLK s15__CLK
R1 drv__GCLK clk__3 321.231875
R2 clk__3 clk__4 321.231875
R3 clk__4 clk__5 321.231875
R4 clk__5 clk__1 321.231875
R5 drv__GCLK clk__6 321.231875
R6 clk__6 clk__7 321.231875
R7 clk__7 clk__8 321.231875
R8 clk__8 clk__2 321.231875
R9 clk__1 clk__10 321.231875
R10 clk__10 clk__11 321.231875
R11 clk__11 clk__12 321.231875
R12 clk__12 clk__9 321.231875
R13 clk__1 clk__14 321.231875
R14 clk__14 clk__15 321.231875
R15 clk__15 clk__16 321.231875
R16 clk__16 clk__13 321.231875
R17 clk__2 clk__18 321.231875
R18 clk__18 clk__19 321.231875
R19 clk__19 clk__20 321.231875
R20 clk__20 clk__17 321.231875
R21 clk__2 clk__22 321.231875
R22 clk__22 clk__23 321.231875
R23 clk__23 clk__24 321.231875
R24 clk__24 clk__21 321.231875
R25 clk__9 clk__27 160.6159375
R26 clk__27 clk__28 160.6159375
R27 clk__28 clk__29 160.6159375
R28 clk__29 clk__25 160.6159375
R29 clk__9 clk__30 160.6159375
R30 clk__30 clk__31 160.6159375
R31 clk__31 clk__32 160.6159375
R32 clk__32 clk__26 160.6159375
R33 clk__25 clk__33 160.6159375
R34 clk__33 clk__34 160.6159375
R35 clk__34 clk__35 160.6159375
R36 clk__35 s0__CLK 160.6159375
R37 clk__25 clk__36 160.6159375
R38 clk__36 clk__37 160.6159375
R39 clk__37 clk__38 160.6159375
R40 clk__38 s1__CLK 160.6159375
R41 clk__26 clk__39 160.6159375
R42 clk__39 clk__40 160.6159375
R43 clk__40 clk__41 160.6159375
R44 clk__41 s2__CLK 160.6159375
R45 clk__26 clk__42 160.6159375
R46 clk__42 clk__43 160.6159375
R47 clk__43 clk__44 160.6159375
R48 clk__44 s3__CLK 160.6159375
R49 clk__13 clk__47 160.6159375
R50 clk__47 clk__48 160.6159375
R51 clk__48 clk__49 160.6159375
R52 clk__49 clk__45 160.6159375
R53 clk__13 clk__50 160.6159375
R54 clk__50 clk__51 160.6159375
R55 clk__51 clk__52 160.6159375
R56 clk__52 clk__46 160.6159375
R57 clk__45 clk__53 160.6159375
R58 clk__53 clk__54 160.6159375
R59 clk__54 clk__55 160.6159375
R60 clk__55 s4__CLK 160.6159375
R61 clk__45 clk__56 160.6159375
R62 clk__56 clk__57 160.6159375
R63 clk__57 clk__58 160.6159375
R64 clk__58 s5__CLK 160.6159375
R65 clk__46 clk__59 160.6159375
R66 clk__59 clk__60 160.6159375
R67 clk__60 clk__61 160.6159375
R68 clk__61 s6__CLK 160.6159375
R69 clk__46 clk__62 160.6159375
R70 clk__62 clk__63 160.6159375
R71 clk__63 clk__64 160.6159375
R72 clk__64 s7__CLK 160.6159375
R73 clk__17 clk__67 160.6159375
R74 clk__67 clk__68 160.6159375
R75 clk__68 clk__69 160.6159375
R76 clk__69 clk__65 160.6159375
R77 clk__17 clk__70 160.6159375
R78 clk__70 clk__71 160.6159375
R79 clk__71 clk__72 160.6159375
R80 clk__72 clk__66 160.6159375
R81 clk__65 clk__73 160.6159375
R82 clk__73 clk__74 160.6159375
R83 clk__74 clk__75 160.6159375
R84 clk__75 s8__CLK 160.6159375
R85 clk__65 clk__76 160.6159375
R86 clk__76 clk__77 160.6159375
R87 clk__77 clk__78 160.6159375
R88 clk__78 s9__CLK 160.6159375
R89 clk__66 clk__79 160.6159375
R90 clk__79 clk__80 160.6159375
R91 clk__80 clk__81 160.6159375
R92 clk__81 s10__CLK 160.6159375
R93 clk__66 clk__82 160.6159375
R94 clk__82 clk__83 160.6159375
R95 clk__83 clk__84 160.6159375
R96 clk__84 s11__CLK 160.6159375
R97 clk__21 clk__87 160.6159375
R98 clk__87 clk__88 160.6159375
R99 clk__88 clk__89 160.6159375
R100 clk__89 clk__85 160.6159375
R101 clk__21 clk__90 160.6159375
R102 clk__90 clk__91 160.6159375
R103 clk__91 clk__92 160.6159375
R104 clk__92 clk__86 160.6159375
R105 clk__85 clk__93 160.6159375
R106 clk__93 clk__94 160.6159375
R107 clk__94 clk__95 160.6159375
R108 clk__95 s12__CLK 160.6159375
R109 clk__85 clk__96 160.6159375
R110 clk__96 clk__97 160.6159375
R111 clk__97 clk__98 160.6159375
R112 clk__98 s13__CLK 160.6159375
R113 clk__86 clk__99 160.6159375
R114 clk__99 clk__100 160.6159375
R115 clk__100 clk__101 160.6159375
R116 clk__101 s14__CLK 160.6159375
R117 clk__86 clk__102 160.6159375
R118 clk__102 clk__103 160.6159375
R119 clk__103 clk__104 160.6159375
R120 clk__104 s15__CLK 160.6159375
C1 drv__GCLK 0 9.0343125e-16
C2 clk__3 0 9.0343125e-16
C3 clk__4 0 9.0343125e-16
C4 clk__5 0 9.0343125e-16
C5 clk__1 0 1.355146875e-15
C6 clk__6 0 9.0343125e-16
C7 clk__7 0 9.0343125e-16
C8 clk__8 0 9.0343125e-16
C9 clk__2 0 1.355146875e-15
C10 clk__10 0 9.0343125e-16
C11 clk__11 0 9.0343125e-16
C12 clk__12 0 9.0343125e-16
C13 clk__9 0 9.0343125e-16
C14 clk__14 0 9.0343125e-16
C15 clk__15 0 9.0343125e-16
C16 clk__16 0 9.0343125e-16
C17 clk__13 0 9.0343125e-16
C18 clk__18 0 9.0343125e-16
C19 clk__19 0 9.0343125e-16
C20 clk__20 0 9.0343125e-16
C21 clk__17 0 9.0343125e-16
C22 clk__22 0 9.0343125e-16
C23 clk__23 0 9.0343125e-16
C24 clk__24 0 9.0343125e-16
C25 clk__21 0 9.0343125e-16
C26 clk__27 0 4.51715625e-16
C27 clk__28 0 4.51715625e-16
C28 clk__29 0 4.51715625e-16
C29 clk__25 0 6.775734375e-16
C30 clk__30 0 4.51715625e-16
C31 clk__31 0 4.51715625e-16
C32 clk__32 0 4.51715625e-16
C33 clk__26 0 6.775734375e-16
C34 clk__33 0 4.51715625e-16
C35 clk__34 0 4.51715625e-16
C36 clk__35 0 4.51715625e-16
C37 s0__CLK 0 2.258578125e-16
C38 clk__36 0 4.51715625e-16
C39 clk__37 0 4.51715625e-16
C40 clk__38 0 4.51715625e-16
C41 s1__CLK 0 2.258578125e-16
C42 clk__39 0 4.51715625e-16
C43 clk__40 0 4.51715625e-16
C44 clk__41 0 4.51715625e-16
C45 s2__CLK 0 2.258578125e-16
C46 clk__42 0 4.51715625e-16
C47 clk__43 0 4.51715625e-16
C48 clk__44 0 4.51715625e-16
C49 s3__CLK 0 2.258578125e-16
C50 clk__47 0 4.51715625e-16
C51 clk__48 0 4.51715625e-16
C52 clk__49 0 4.51715625e-16
C53 clk__45 0 6.775734375e-16
C54 clk__50 0 4.51715625e-16
C55 clk__51 0 4.51715625e-16
C56 clk__52 0 4.51715625e-16
C57 clk__46 0 6.775734375e-16
C58 clk__53 0 4.51715625e-16
C59 clk__54 0 4.51715625e-16
C60 clk__55 0 4.51715625e-16
C61 s4__CLK 0 2.258578125e-16
C62 clk__56 0 4.51715625e-16
C63 clk__57 0 4.51715625e-16
C64 clk__58 0 4.51715625e-16
C65 s5__CLK 0 2.258578125e-16
C66 clk__59 0 4.51715625e-16
C67 clk__60 0 4.51715625e-16
C68 clk__61 0 4.51715625e-16
C69 s6__CLK 0 2.258578125e-16
C70 clk__62 0 4.51715625e-16
C71 clk__63 0 4.51715625e-16
C72 clk__64 0 4.51715625e-16
C73 s7__CLK 0 2.258578125e-16
C74 clk__67 0 4.51715625e-16
C75 clk__68 0 4.51715625e-16
C76 clk__69 0 4.51715625e-16
C77 clk__65 0 6.775734375e-16
C78 clk__70 0 4.51715625e-16
C79 clk__71 0 4.51715625e-16
C80 clk__72 0 4.51715625e-16
C81 clk__66 0 6.775734375e-16
C82 clk__73 0 4.51715625e-16
C83 clk__74 0 4.51715625e-16
C84 clk__75 0 4.51715625e-16
C85 s8__CLK 0 2.258578125e-16
C86 clk__76 0 4.51715625e-16
C87 clk__77 0 4.51715625e-16
C88 clk__78 0 4.51715625e-16
C89 s9__CLK 0 2.258578125e-16
C90 clk__79 0 4.51715625e-16
C91 clk__80 0 4.51715625e-16
C92 clk__81 0 4.51715625e-16
C93 s10__CLK 0 2.258578125e-16
C94 clk__82 0 4.51715625e-16
C95 clk__83 0 4.51715625e-16
C96 clk__84 0 4.51715625e-16
C97 s11__CLK 0 2.258578125e-16
C98 clk__87 0 4.51715625e-16
C99 clk__88 0 4.51715625e-16
C100 clk__89 0 4.51715625e-16
C101 clk__85 0 6.775734375e-16
C102 clk__90 0 4.51715625e-16
C103 clk__91 0 4.51715625e-16
C104 clk__92 0 4.51715625e-16
C105 clk__86 0 6.775734375e-16
C106 clk__93 0 4.51715625e-16
C107 clk__94 0 4.51715625e-16
C108 clk__95 0 4.51715625e-16
C109 s12__CLK 0 2.258578125e-16
C110 clk__96 0 4.51715625e-16
C111 clk__97 0 4.51715625e-16
C112 clk__98 0 4.51715625e-16
C113 s13__CLK 0 2.258578125e-16
C114 clk__99 0 4.51715625e-16
C115 clk__100 0 4.51715625e-16
C116 clk__101 0 4.51715625e-16
C117 s14__CLK 0 2.258578125e-16
C118 clk__102 0 4.51715625e-16
C119 clk__103 0 4.51715625e-16
C120 clk__104 0 4.51715625e-16
C121 s15__CLK 0 2.258578125e-16
.ends clk
