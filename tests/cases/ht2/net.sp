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
* coord clk:1 -20.0 0.0
* coord clk:2 20.0 0.0
* coord clk:3 -6.666666666666667 0.0
* coord clk:4 -13.333333333333334 0.0
* coord clk:5 6.666666666666667 0.0
* coord clk:6 13.333333333333334 0.0
* coord clk:7 -20.0 -20.0
* coord clk:8 -20.0 -6.666666666666667
* coord clk:9 -20.0 -13.333333333333334
* coord clk:10 -20.0 20.0
* coord clk:11 -20.0 6.666666666666667
* coord clk:12 -20.0 13.333333333333334
* coord clk:13 20.0 -20.0
* coord clk:14 20.0 -6.666666666666667
* coord clk:15 20.0 -13.333333333333334
* coord clk:16 20.0 20.0
* coord clk:17 20.0 6.666666666666667
* coord clk:18 20.0 13.333333333333334
* coord clk:19 -30.0 -20.0
* coord clk:20 -10.0 -20.0
* coord clk:21 -23.333333333333332 -20.0
* coord clk:22 -26.666666666666668 -20.0
* coord clk:23 -16.666666666666668 -20.0
* coord clk:24 -13.333333333333332 -20.0
* coord s0:CLK -30.0 -30.0
* coord clk:25 -30.0 -23.333333333333332
* coord clk:26 -30.0 -26.666666666666668
* coord s1:CLK -30.0 -10.0
* coord clk:27 -30.0 -16.666666666666668
* coord clk:28 -30.0 -13.333333333333332
* coord s2:CLK -10.0 -30.0
* coord clk:29 -10.0 -23.333333333333332
* coord clk:30 -10.0 -26.666666666666668
* coord s3:CLK -10.0 -10.0
* coord clk:31 -10.0 -16.666666666666668
* coord clk:32 -10.0 -13.333333333333332
* coord clk:33 -30.0 20.0
* coord clk:34 -10.0 20.0
* coord clk:35 -23.333333333333332 20.0
* coord clk:36 -26.666666666666668 20.0
* coord clk:37 -16.666666666666668 20.0
* coord clk:38 -13.333333333333332 20.0
* coord s4:CLK -30.0 10.0
* coord clk:39 -30.0 16.666666666666668
* coord clk:40 -30.0 13.333333333333332
* coord s5:CLK -30.0 30.0
* coord clk:41 -30.0 23.333333333333332
* coord clk:42 -30.0 26.666666666666668
* coord s6:CLK -10.0 10.0
* coord clk:43 -10.0 16.666666666666668
* coord clk:44 -10.0 13.333333333333332
* coord s7:CLK -10.0 30.0
* coord clk:45 -10.0 23.333333333333332
* coord clk:46 -10.0 26.666666666666668
* coord clk:47 10.0 -20.0
* coord clk:48 30.0 -20.0
* coord clk:49 16.666666666666668 -20.0
* coord clk:50 13.333333333333332 -20.0
* coord clk:51 23.333333333333332 -20.0
* coord clk:52 26.666666666666668 -20.0
* coord s8:CLK 10.0 -30.0
* coord clk:53 10.0 -23.333333333333332
* coord clk:54 10.0 -26.666666666666668
* coord s9:CLK 10.0 -10.0
* coord clk:55 10.0 -16.666666666666668
* coord clk:56 10.0 -13.333333333333332
* coord s10:CLK 30.0 -30.0
* coord clk:57 30.0 -23.333333333333332
* coord clk:58 30.0 -26.666666666666668
* coord s11:CLK 30.0 -10.0
* coord clk:59 30.0 -16.666666666666668
* coord clk:60 30.0 -13.333333333333332
* coord clk:61 10.0 20.0
* coord clk:62 30.0 20.0
* coord clk:63 16.666666666666668 20.0
* coord clk:64 13.333333333333332 20.0
* coord clk:65 23.333333333333332 20.0
* coord clk:66 26.666666666666668 20.0
* coord s12:CLK 10.0 10.0
* coord clk:67 10.0 16.666666666666668
* coord clk:68 10.0 13.333333333333332
* coord s13:CLK 10.0 30.0
* coord clk:69 10.0 23.333333333333332
* coord clk:70 10.0 26.666666666666668
* coord s14:CLK 30.0 10.0
* coord clk:71 30.0 16.666666666666668
* coord clk:72 30.0 13.333333333333332
* coord s15:CLK 30.0 30.0
* coord clk:73 30.0 23.333333333333332
* coord clk:74 30.0 26.666666666666668
.subckt clk drv__GCLK s0__CLK s1__CLK s2__CLK s3__CLK s4__CLK s5__CLK s6__CLK s7__CLK s8__CLK s9__CLK s10__CLK s11__CLK s12__CLK s13__CLK s14__CLK s15__CLK
R1 drv__GCLK clk__3 342.64733333333336
R2 clk__3 clk__4 342.64733333333336
R3 clk__4 clk__1 342.64733333333336
R4 drv__GCLK clk__5 342.64733333333336
R5 clk__5 clk__6 342.64733333333336
R6 clk__6 clk__2 342.64733333333336
R7 clk__1 clk__8 342.64733333333336
R8 clk__8 clk__9 342.64733333333336
R9 clk__9 clk__7 342.64733333333336
R10 clk__1 clk__11 342.64733333333336
R11 clk__11 clk__12 342.64733333333336
R12 clk__12 clk__10 342.64733333333336
R13 clk__2 clk__14 342.64733333333336
R14 clk__14 clk__15 342.64733333333336
R15 clk__15 clk__13 342.64733333333336
R16 clk__2 clk__17 342.64733333333336
R17 clk__17 clk__18 342.64733333333336
R18 clk__18 clk__16 342.64733333333336
R19 clk__7 clk__21 171.32366666666668
R20 clk__21 clk__22 171.32366666666668
R21 clk__22 clk__19 171.32366666666668
R22 clk__7 clk__23 171.32366666666668
R23 clk__23 clk__24 171.32366666666668
R24 clk__24 clk__20 171.32366666666668
R25 clk__19 clk__25 171.32366666666668
R26 clk__25 clk__26 171.32366666666668
R27 clk__26 s0__CLK 171.32366666666668
R28 clk__19 clk__27 171.32366666666668
R29 clk__27 clk__28 171.32366666666668
R30 clk__28 s1__CLK 171.32366666666668
R31 clk__20 clk__29 171.32366666666668
R32 clk__29 clk__30 171.32366666666668
R33 clk__30 s2__CLK 171.32366666666668
R34 clk__20 clk__31 171.32366666666668
R35 clk__31 clk__32 171.32366666666668
R36 clk__32 s3__CLK 171.32366666666668
R37 clk__10 clk__35 171.32366666666668
R38 clk__35 clk__36 171.32366666666668
R39 clk__36 clk__33 171.32366666666668
R40 clk__10 clk__37 171.32366666666668
R41 clk__37 clk__38 171.32366666666668
R42 clk__38 clk__34 171.32366666666668
R43 clk__33 clk__39 171.32366666666668
R44 clk__39 clk__40 171.32366666666668
R45 clk__40 s4__CLK 171.32366666666668
R46 clk__33 clk__41 171.32366666666668
R47 clk__41 clk__42 171.32366666666668
R48 clk__42 s5__CLK 171.32366666666668
R49 clk__34 clk__43 171.32366666666668
R50 clk__43 clk__44 171.32366666666668
R51 clk__44 s6__CLK 171.32366666666668
R52 clk__34 clk__45 171.32366666666668
R53 clk__45 clk__46 171.32366666666668
R54 clk__46 s7__CLK 171.32366666666668
R55 clk__13 clk__49 171.32366666666668
R56 clk__49 clk__50 171.32366666666668
R57 clk__50 clk__47 171.32366666666668
R58 clk__13 clk__51 171.32366666666668
R59 clk__51 clk__52 171.32366666666668
R60 clk__52 clk__48 171.32366666666668
R61 clk__47 clk__53 171.32366666666668
R62 clk__53 clk__54 171.32366666666668
R63 clk__54 s8__CLK 171.32366666666668
R64 clk__47 clk__55 171.32366666666668
R65 clk__55 clk__56 171.32366666666668
R66 clk__56 s9__CLK 171.32366666666668
R67 clk__48 clk__57 171.32366666666668
R68 clk__57 clk__58 171.32366666666668
R69 clk__58 s10__CLK 171.32366666666668
R70 clk__48 clk__59 171.32366666666668
R71 clk__59 clk__60 171.32366666666668
R72 clk__60 s11__CLK 171.32366666666668
R73 clk__16 clk__63 171.32366666666668
R74 clk__63 clk__64 171.32366666666668
R75 clk__64 clk__61 171.32366666666668
R76 clk__16 clk__65 171.32366666666668
R77 clk__65 clk__66 171.32366666666668
R78 clk__66 clk__62 171.32366666666668
R79 clk__61 clk__67 171.32366666666668
R80 clk__67 clk__68 171.32366666666668
R81 clk__68 s12__CLK 171.32366666666668
R82 clk__61 clk__69 171.32366666666668
R83 clk__69 clk__70 171.32366666666668
R84 clk__70 s13__CLK 171.32366666666668
R85 clk__62 clk__71 171.32366666666668
R86 clk__71 clk__72 171.32366666666668
R87 clk__72 s14__CLK 171.32366666666668
R88 clk__62 clk__73 171.32366666666668
R89 clk__73 clk__74 171.32366666666668
R90 clk__74 s15__CLK 171.32366666666668
C1 drv__GCLK 0 9.636600000000001e-16
C2 clk__3 0 9.636600000000001e-16
C3 clk__4 0 9.636600000000001e-16
C4 clk__1 0 1.4454900000000002e-15
C5 clk__5 0 9.636600000000001e-16
C6 clk__6 0 9.636600000000001e-16
C7 clk__2 0 1.4454900000000002e-15
C8 clk__8 0 9.636600000000001e-16
C9 clk__9 0 9.636600000000001e-16
C10 clk__7 0 9.636600000000001e-16
C11 clk__11 0 9.636600000000001e-16
C12 clk__12 0 9.636600000000001e-16
C13 clk__10 0 9.636600000000001e-16
C14 clk__14 0 9.636600000000001e-16
C15 clk__15 0 9.636600000000001e-16
C16 clk__13 0 9.636600000000001e-16
C17 clk__17 0 9.636600000000001e-16
C18 clk__18 0 9.636600000000001e-16
C19 clk__16 0 9.636600000000001e-16
C20 clk__21 0 4.8183000000000004e-16
C21 clk__22 0 4.8183000000000004e-16
C22 clk__19 0 7.227450000000001e-16
C23 clk__23 0 4.8183000000000004e-16
C24 clk__24 0 4.8183000000000004e-16
C25 clk__20 0 7.227450000000001e-16
C26 clk__25 0 4.8183000000000004e-16
C27 clk__26 0 4.8183000000000004e-16
C28 s0__CLK 0 2.4091500000000002e-16
C29 clk__27 0 4.8183000000000004e-16
C30 clk__28 0 4.8183000000000004e-16
C31 s1__CLK 0 2.4091500000000002e-16
C32 clk__29 0 4.8183000000000004e-16
C33 clk__30 0 4.8183000000000004e-16
C34 s2__CLK 0 2.4091500000000002e-16
C35 clk__31 0 4.8183000000000004e-16
C36 clk__32 0 4.8183000000000004e-16
C37 s3__CLK 0 2.4091500000000002e-16
C38 clk__35 0 4.8183000000000004e-16
C39 clk__36 0 4.8183000000000004e-16
C40 clk__33 0 7.227450000000001e-16
C41 clk__37 0 4.8183000000000004e-16
C42 clk__38 0 4.8183000000000004e-16
C43 clk__34 0 7.227450000000001e-16
C44 clk__39 0 4.8183000000000004e-16
C45 clk__40 0 4.8183000000000004e-16
C46 s4__CLK 0 2.4091500000000002e-16
C47 clk__41 0 4.8183000000000004e-16
C48 clk__42 0 4.8183000000000004e-16
C49 s5__CLK 0 2.4091500000000002e-16
C50 clk__43 0 4.8183000000000004e-16
C51 clk__44 0 4.8183000000000004e-16
C52 s6__CLK 0 2.4091500000000002e-16
C53 clk__45 0 4.8183000000000004e-16
C54 clk__46 0 4.8183000000000004e-16
C55 s7__CLK 0 2.4091500000000002e-16
C56 clk__49 0 4.8183000000000004e-16
C57 clk__50 0 4.8183000000000004e-16
C58 clk__47 0 7.227450000000001e-16
C59 clk__51 0 4.8183000000000004e-16
C60 clk__52 0 4.8183000000000004e-16
C61 clk__48 0 7.227450000000001e-16
C62 clk__53 0 4.8183000000000004e-16
C63 clk__54 0 4.8183000000000004e-16
C64 s8__CLK 0 2.4091500000000002e-16
C65 clk__55 0 4.8183000000000004e-16
C66 clk__56 0 4.8183000000000004e-16
C67 s9__CLK 0 2.4091500000000002e-16
C68 clk__57 0 4.8183000000000004e-16
C69 clk__58 0 4.8183000000000004e-16
C70 s10__CLK 0 2.4091500000000002e-16
C71 clk__59 0 4.8183000000000004e-16
C72 clk__60 0 4.8183000000000004e-16
C73 s11__CLK 0 2.4091500000000002e-16
C74 clk__63 0 4.8183000000000004e-16
C75 clk__64 0 4.8183000000000004e-16
C76 clk__61 0 7.227450000000001e-16
C77 clk__65 0 4.8183000000000004e-16
C78 clk__66 0 4.8183000000000004e-16
C79 clk__62 0 7.227450000000001e-16
C80 clk__67 0 4.8183000000000004e-16
C81 clk__68 0 4.8183000000000004e-16
C82 s12__CLK 0 2.4091500000000002e-16
C83 clk__69 0 4.8183000000000004e-16
C84 clk__70 0 4.8183000000000004e-16
C85 s13__CLK 0 2.4091500000000002e-16
C86 clk__71 0 4.8183000000000004e-16
C87 clk__72 0 4.8183000000000004e-16
C88 s14__CLK 0 2.4091500000000002e-16
C89 clk__73 0 4.8183000000000004e-16
C90 clk__74 0 4.8183000000000004e-16
C91 s15__CLK 0 2.4091500000000002e-16
.ends clk
