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
* coord drv:GCLK 0.0 0.0
* coord clk:1 0.0 -10.969822868282467
* coord clk:2 0.0 -3.656607622760822
* coord clk:3 0.0 -7.313215245521644
* coord clk:4 -6.838318842701938 0.0
* coord clk:5 -2.2794396142339792 0.0
* coord clk:6 -4.5588792284679585 0.0
* coord clk:7 -26.40952937893783 0.0
* coord clk:8 -13.362055688113902 0.0
* coord clk:9 -19.885792533525866 0.0
* coord clk:10 -6.838318842701938 -6.102932546661364
* coord clk:11 -6.838318842701938 -2.0343108488871215
* coord clk:12 -6.838318842701938 -4.068621697774243
* coord clk:13 0.0 18.148660297511853
* coord clk:14 0.0 6.049553432503951
* coord clk:15 0.0 12.099106865007903
* coord clk:16 -8.001245266106721 -10.969822868282467
* coord clk:17 -2.667081755368907 -10.969822868282467
* coord clk:18 -5.334163510737814 -10.969822868282467
* coord clk:19 -26.40952937893783 18.385945971490404
* coord clk:20 -26.40952937893783 6.128648657163468
* coord clk:21 -26.40952937893783 12.257297314326935
* coord clk:22 -26.40952937893783 -17.663687985482326
* coord clk:23 -26.40952937893783 -5.887895995160775
* coord clk:24 -26.40952937893783 -11.77579199032155
* coord clk:25 -26.40952937893783 -18.661296446192505
* coord clk:26 -26.40952937893783 -6.220432148730835
* coord clk:27 -26.40952937893783 -12.44086429746167
* coord clk:28 -35.15458077333979 -18.661296446192505
* coord clk:29 -29.32454651040515 -18.661296446192505
* coord clk:30 -32.239563641872465 -18.661296446192505
* coord clk:31 -22.05963831409348 -6.102932546661364
* coord clk:32 -11.912091999832452 -6.102932546661364
* coord clk:33 -16.985865156962966 -6.102932546661364
* coord clk:34 -6.838318842701938 14.408346302792424
* coord clk:35 -6.838318842701938 0.7341604031565652
* coord clk:36 -6.838318842701938 7.5712533529744945
* coord clk:37 -22.05963831409348 -29.587270476797848
* coord clk:38 -22.05963831409348 -13.93104519004019
* coord clk:39 -22.05963831409348 -21.759157833419017
* coord clk:40 12.036858001342665 -6.102932546661364
* coord clk:41 -0.5465932280204031 -6.102932546661364
* coord clk:42 5.7451323866611315 -6.102932546661364
* coord s0:CLK -2.6432438507215283 18.148660297511853
* coord clk:43 -0.8810812835738427 18.148660297511853
* coord clk:44 -1.7621625671476855 18.148660297511853
* coord s1:CLK -11.212689951283423 -10.969822868282467
* coord clk:45 -9.071726827832288 -10.969822868282467
* coord clk:46 -10.142208389557856 -10.969822868282467
* coord s2:CLK -19.10283133680807 18.385945971490404
* coord clk:47 -23.973963364894576 18.385945971490404
* coord clk:48 -21.538397350851323 18.385945971490404
* coord s3:CLK -26.40952937893783 -10.568270043795719
* coord clk:49 -26.40952937893783 -15.29854867158679
* coord clk:50 -26.40952937893783 -12.933409357691254
* coord s4:CLK -35.15458077333979 -12.7946788309594
* coord clk:51 -35.15458077333979 -16.705757241114803
* coord clk:52 -35.15458077333979 -14.750218036037102
* coord s5:CLK -11.937788007451918 14.408346302792424
* coord clk:53 -8.538141897618598 14.408346302792424
* coord clk:54 -10.237964952535258 14.408346302792424
* coord s6:CLK -27.620299420628918 -29.587270476797848
* coord clk:55 -23.91319201627196 -29.587270476797848
* coord clk:56 -25.766745718450437 -29.587270476797848
* coord s7:CLK 7.4077410043879155 -6.102932546661364
* coord clk:57 10.493819002357748 -6.102932546661364
* coord clk:58 8.950780003372833 -6.102932546661364
.subckt clk drv__GCLK s0__CLK s1__CLK s2__CLK s3__CLK s4__CLK s5__CLK s6__CLK s7__CLK
R1 drv__GCLK clk__2 187.93902764780027
R2 clk__2 clk__3 187.93902764780027
R3 clk__3 clk__1 187.93902764780027
R4 drv__GCLK clk__5 117.15658579674526
R5 clk__5 clk__6 117.15658579674526
R6 clk__6 clk__4 117.15658579674526
R7 clk__4 clk__8 335.30115501732327
R8 clk__8 clk__9 335.30115501732327
R9 clk__9 clk__7 335.30115501732327
R10 clk__4 clk__11 104.55767813133628
R11 clk__11 clk__12 104.55767813133628
R12 clk__12 clk__10 104.55767813133628
R13 drv__GCLK clk__14 310.9295027257488
R14 clk__14 clk__15 310.9295027257488
R15 clk__15 clk__13 310.9295027257488
R16 clk__1 clk__17 137.08026768887124
R17 clk__17 clk__18 137.08026768887124
R18 clk__18 clk__16 137.08026768887124
R19 clk__7 clk__20 314.99476789709646
R20 clk__20 clk__21 314.99476789709646
R21 clk__21 clk__19 314.99476789709646
R22 clk__7 clk__23 302.6207792528779
R23 clk__23 clk__24 302.6207792528779
R24 clk__24 clk__22 302.6207792528779
R25 clk__7 clk__26 319.7121731915336
R26 clk__26 clk__27 319.7121731915336
R27 clk__27 clk__25 319.7121731915336
R28 clk__25 clk__29 149.82342700773904
R29 clk__29 clk__30 149.82342700773904
R30 clk__30 clk__28 149.82342700773904
R31 clk__10 clk__32 260.77722633435274
R32 clk__32 clk__33 260.77722633435274
R33 clk__33 clk__31 260.77722633435274
R34 clk__10 clk__35 351.4067500510871
R35 clk__35 clk__36 351.4067500510871
R36 clk__36 clk__34 351.4067500510871
R37 clk__31 clk__38 402.34228834300595
R38 clk__38 clk__39 402.34228834300595
R39 clk__39 clk__37 402.34228834300595
R40 clk__10 clk__41 323.3764505903483
R41 clk__41 clk__42 323.3764505903483
R42 clk__42 clk__40 323.3764505903483
R43 clk__13 clk__43 45.285022839973155
R44 clk__43 clk__44 45.285022839973155
R45 clk__44 s0__CLK 45.285022839973155
R46 clk__16 clk__45 55.01964787616516
R47 clk__45 clk__46 55.01964787616516
R48 clk__46 s1__CLK 55.01964787616516
R49 clk__19 clk__47 125.18102998038252
R50 clk__47 clk__48 125.18102998038252
R51 clk__48 s2__CLK 125.18102998038252
R52 clk__22 clk__49 121.56130183022025
R53 clk__49 clk__50 121.56130183022025
R54 clk__50 s3__CLK 121.56130183022025
R55 clk__28 clk__51 100.50904407729915
R56 clk__51 clk__52 100.50904407729915
R57 clk__52 s4__CLK 100.50904407729915
R58 clk__34 clk__53 87.36597553585707
R59 clk__53 clk__54 87.36597553585707
R60 clk__54 s5__CLK 87.36597553585707
R61 clk__37 clk__55 95.2672849862375
R62 clk__55 clk__56 95.2672849862375
R63 clk__56 s6__CLK 95.2672849862375
R64 clk__40 clk__57 79.30772973472765
R65 clk__57 clk__58 79.30772973472765
R66 clk__58 s7__CLK 79.30772973472765
C1 drv__GCLK 0 8.662532955876876e-16
C2 clk__2 0 5.285589752624541e-16
C3 clk__3 0 5.285589752624541e-16
C4 clk__1 0 4.5704148795963717e-16
C5 clk__5 0 3.294907167979075e-16
C6 clk__6 0 3.294907167979075e-16
C7 clk__4 0 7.832739764805731e-16
C8 clk__8 0 9.429996372674541e-16
C9 clk__9 0 9.429996372674541e-16
C10 clk__7 0 1.7895681984415823e-15
C11 clk__11 0 2.9405759889578453e-16
C12 clk__12 0 2.9405759889578453e-16
C13 clk__10 0 1.4626120148328383e-15
C14 clk__14 0 8.744568991150137e-16
C15 clk__15 0 8.744568991150137e-16
C16 clk__13 0 5.009081587871645e-16
C17 clk__17 0 3.855240006568202e-16
C18 clk__18 0 3.855240006568202e-16
C19 clk__16 0 2.7013051996134463e-16
C20 clk__20 0 8.858900347443222e-16
C21 clk__21 0 8.858900347443222e-16
C22 clk__19 0 6.189743332541302e-16
C23 clk__23 0 8.51089478204495e-16
C24 clk__24 0 8.51089478204495e-16
C25 clk__22 0 5.964840004443904e-16
C26 clk__26 0 8.991572466668936e-16
C27 clk__27 0 8.991572466668936e-16
C28 clk__25 0 6.602600290016817e-16
C29 clk__29 0 4.213628113364698e-16
C30 clk__30 0 4.213628113364698e-16
C31 clk__28 0 3.520170239456233e-16
C32 clk__32 0 7.334088360900587e-16
C33 clk__33 0 7.334088360900587e-16
C34 clk__31 0 9.324773452889124e-16
C35 clk__35 0 9.88294948803232e-16
C36 clk__36 0 9.88294948803232e-16
C37 clk__34 0 6.170013357841901e-16
C38 clk__38 0 1.1315458544877661e-15
C39 clk__39 0 1.1315458544877661e-15
C40 clk__37 0 6.997375942919816e-16
C41 clk__41 0 9.094626458766012e-16
C42 clk__42 0 9.094626458766012e-16
C43 clk__40 0 5.66253695070436e-16
C44 clk__43 0 1.273594184593154e-16
C45 clk__44 0 1.273594184593154e-16
C46 s0__CLK 0 6.36797092296577e-17
C47 clk__45 0 1.5473703926586904e-16
C48 clk__46 0 1.5473703926586904e-16
C49 s1__CLK 0 7.736851963293452e-17
C50 clk__47 0 3.520586317639383e-16
C51 clk__48 0 3.520586317639383e-16
C52 s2__CLK 0 1.7602931588196916e-16
C53 clk__49 0 3.4187852268428587e-16
C54 clk__50 0 3.4187852268428587e-16
C55 s3__CLK 0 1.7093926134214293e-16
C56 clk__51 0 2.826712365547767e-16
C57 clk__52 0 2.826712365547767e-16
C58 s4__CLK 0 1.4133561827738836e-16
C59 clk__53 0 2.457077227651483e-16
C60 clk__54 0 2.457077227651483e-16
C61 s5__CLK 0 1.2285386138257415e-16
C62 clk__55 0 2.6792933409619696e-16
C63 clk__56 0 2.6792933409619696e-16
C64 s6__CLK 0 1.3396466704809848e-16
C65 clk__57 0 2.230447442642707e-16
C66 clk__58 0 2.230447442642707e-16
C67 s7__CLK 0 1.1152237213213535e-16
.ends clk
