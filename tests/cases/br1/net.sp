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
* coord clk:1 -24.009273926518706 0.0
* coord clk:2 -8.003091308839569 0.0
* coord clk:3 -16.006182617679137 0.0
* coord clk:4 -0.03628498377382883 0.0
* coord clk:5 -16.018277612270413 0.0
* coord clk:6 -8.027281298022121 0.0
* coord clk:7 13.466528979451514 0.0
* coord clk:8 4.488842993150505 0.0
* coord clk:9 8.97768598630101 0.0
* coord clk:10 -37.19325665390193 0.0
* coord clk:11 -28.40393483564645 0.0
* coord clk:12 -32.79859574477419 0.0
* coord clk:13 -37.19325665390193 5.551182264861367
* coord clk:14 -37.19325665390193 1.8503940882871224
* coord clk:15 -37.19325665390193 3.7007881765742447
* coord clk:16 13.466528979451514 -15.762866264385565
* coord clk:17 13.466528979451514 -5.254288754795188
* coord clk:18 13.466528979451514 -10.508577509590376
* coord clk:19 -37.19325665390193 -15.217391803706718
* coord clk:20 -37.19325665390193 -1.3716757579946615
* coord clk:21 -37.19325665390193 -8.29453378085069
* coord clk:22 14.0336728058392 0.0
* coord clk:23 4.653700946097181 0.0
* coord clk:24 9.34368687596819 0.0
* coord clk:25 -0.03628498377382883 -13.062259728942585
* coord clk:26 -0.03628498377382883 -4.354086576314195
* coord clk:27 -0.03628498377382883 -8.70817315262839
* coord clk:28 -24.009273926518706 -10.24626680883699
* coord clk:29 -24.009273926518706 -3.41542226961233
* coord clk:30 -24.009273926518706 -6.83084453922466
* coord clk:31 10.571890175946969 0.0
* coord clk:32 3.4997734027997702 0.0
* coord clk:33 7.035831789373369 0.0
* coord clk:34 -24.6510289797986 -13.062259728942585
* coord clk:35 -8.24119964911542 -13.062259728942585
* coord clk:36 -16.44611431445701 -13.062259728942585
* coord clk:37 13.466528979451514 3.7329325510851064
* coord clk:38 13.466528979451514 -9.264266659228674
* coord clk:39 13.466528979451514 -2.765667054071784
* coord clk:40 2.9287048985440975 3.7329325510851064
* coord clk:41 9.953920952482376 3.7329325510851064
* coord clk:42 6.441312925513237 3.7329325510851064
* coord clk:43 14.0336728058392 24.39850826432265
* coord clk:44 14.0336728058392 8.13283608810755
* coord clk:45 14.0336728058392 16.2656721762151
* coord clk:46 -7.353597233189236 0.0
* coord clk:47 -2.4753890669122978 0.0
* coord clk:48 -4.914493150050767 0.0
* coord clk:49 -6.499989481006759 0.0
* coord clk:50 7.189118710223881 0.0
* coord clk:51 0.34456461460856147 0.0
* coord s0:CLK -37.19325665390193 -9.539371997388475
* coord clk:52 -37.19325665390193 -13.32471853493397
* coord clk:53 -37.19325665390193 -11.432045266161223
* coord s1:CLK -24.009273926518706 -12.483824068822209
* coord clk:54 -24.009273926518706 -10.992119228832063
* coord clk:55 -24.009273926518706 -11.737971648827136
* coord s2:CLK 10.571890175946969 -5.17153557956013
* coord clk:56 10.571890175946969 -1.72384519318671
* coord clk:57 10.571890175946969 -3.44769038637342
* coord s3:CLK -24.6510289797986 -15.436357203841839
* coord clk:58 -24.6510289797986 -13.853625553909003
* coord clk:59 -24.6510289797986 -14.644991378875421
* coord s4:CLK -2.919264116292152 3.7329325510851064
* coord clk:60 0.9793818935986811 3.7329325510851064
* coord clk:61 -0.9699411113467353 3.7329325510851064
* coord s5:CLK 14.0336728058392 18.840862155696946
* coord clk:62 14.0336728058392 22.545959561447415
* coord clk:63 14.0336728058392 20.693410858572182
* coord s6:CLK -7.353597233189236 -3.560584686423339
* coord clk:64 -7.353597233189236 -1.186861562141113
* coord clk:65 -7.353597233189236 -2.373723124282226
* coord s7:CLK -11.556964770135815 0.0
* coord clk:66 -8.185647910716444 0.0
* coord clk:67 -9.87130634042613 0.0
.subckt clk drv__GCLK s0__CLK s1__CLK s2__CLK s3__CLK s4__CLK s5__CLK s6__CLK s7__CLK
R1 drv__GCLK clk__2 411.3356843095582
R2 clk__2 clk__3 411.3356843095582
R3 clk__3 clk__1 411.3356843095582
R4 clk__1 clk__5 410.7140366630509
R5 clk__5 clk__6 410.7140366630509
R6 clk__6 clk__4 410.7140366630509
R7 drv__GCLK clk__8 230.7135122032558
R8 clk__8 clk__9 230.7135122032558
R9 clk__9 clk__7 230.7135122032558
R10 clk__1 clk__11 225.87282621252947
R11 clk__11 clk__12 225.87282621252947
R12 clk__12 clk__10 225.87282621252947
R13 clk__10 clk__14 95.10488999510205
R14 clk__14 clk__15 95.10488999510205
R15 clk__15 clk__13 95.10488999510205
R16 clk__7 clk__17 270.0552045590838
R17 clk__17 clk__18 270.0552045590838
R18 clk__18 clk__16 270.0552045590838
R19 clk__13 clk__20 355.8148260865336
R20 clk__20 clk__21 355.8148260865336
R21 clk__21 clk__19 355.8148260865336
R22 clk__4 clk__23 241.05167583617326
R23 clk__23 clk__24 241.05167583617326
R24 clk__24 clk__22 241.05167583617326
R25 clk__4 clk__26 223.78742317147832
R26 clk__26 clk__27 223.78742317147832
R27 clk__27 clk__25 223.78742317147832
R28 clk__1 clk__29 175.5427999334919
R29 clk__29 clk__30 175.5427999334919
R30 clk__30 clk__28 175.5427999334919
R31 clk__4 clk__32 181.74314650056192
R32 clk__32 clk__33 181.74314650056192
R33 clk__33 clk__31 181.74314650056192
R34 clk__25 clk__35 421.70881954602824
R35 clk__35 clk__36 421.70881954602824
R36 clk__36 clk__34 421.70881954602824
R37 clk__16 clk__38 334.0091737662092
R38 clk__38 clk__39 334.0091737662092
R39 clk__39 clk__37 334.0091737662092
R40 clk__37 clk__41 180.53786602293553
R41 clk__41 clk__42 180.53786602293553
R42 clk__42 clk__40 180.53786602293553
R43 clk__22 clk__44 418.0041897040726
R44 clk__44 clk__45 418.0041897040726
R45 clk__45 clk__43 418.0041897040726
R46 clk__4 clk__47 125.3628764714762
R47 clk__47 clk__48 125.3628764714762
R48 clk__48 clk__46 125.3628764714762
R49 clk__22 clk__50 351.79023130775017
R50 clk__50 clk__51 351.79023130775017
R51 clk__51 clk__49 351.79023130775017
R52 clk__19 clk__52 97.2779172624398
R53 clk__52 clk__53 97.2779172624398
R54 clk__53 s0__CLK 97.2779172624398
R55 clk__28 clk__54 38.334651415728734
R56 clk__54 clk__55 38.334651415728734
R57 clk__55 s1__CLK 38.334651415728734
R58 clk__31 clk__56 88.60064377873665
R59 clk__56 clk__57 88.60064377873665
R60 clk__57 s2__CLK 88.60064377873665
R61 clk__34 clk__58 40.67390844238147
R62 clk__58 clk__59 40.67390844238147
R63 clk__59 s3__CLK 40.67390844238147
R64 clk__40 clk__60 100.18954941748007
R65 clk__60 clk__61 100.18954941748007
R66 clk__61 s4__CLK 100.18954941748007
R67 clk__43 clk__62 95.21563093654874
R68 clk__62 clk__63 95.21563093654874
R69 clk__63 s5__CLK 95.21563093654874
R70 clk__46 clk__64 61.001242395523
R71 clk__64 clk__65 61.001242395523
R72 clk__65 s6__CLK 61.001242395523
R73 clk__49 clk__66 86.63795487763168
R74 clk__66 clk__67 86.63795487763168
R75 clk__67 s7__CLK 86.63795487763168
C1 drv__GCLK 0 9.028483057091816e-16
C2 clk__2 0 1.156838845601451e-15
C3 clk__3 0 1.156838845601451e-15
C4 clk__1 0 1.720434542616713e-15
C5 clk__5 0 1.1550905262282765e-15
C6 clk__6 0 1.1550905262282765e-15
C7 clk__4 0 1.6630529613796259e-15
C8 clk__8 0 6.488577658169123e-16
C9 clk__9 0 6.488577658169123e-16
C10 clk__7 0 7.04179975516901e-16
C11 clk__11 0 6.352438397535061e-16
C12 clk__12 0 6.352438397535061e-16
C13 clk__10 0 4.513582274106607e-16
C14 clk__14 0 2.674726150678153e-16
C15 clk__15 0 2.674726150678153e-16
C16 clk__13 0 6.340824097068157e-16
C17 clk__17 0 7.595021852168897e-16
C18 clk__18 0 7.595021852168897e-16
C19 clk__16 0 8.494341297713566e-16
C20 clk__20 0 1.0006922043458162e-15
C21 clk__21 0 1.0006922043458162e-15
C22 clk__19 0 6.37138116336824e-16
C23 clk__23 0 6.779327761769246e-16
C24 clk__24 0 6.779327761769246e-16
C25 clk__22 0 1.4214497749219408e-15
C26 clk__26 0 6.293788605196406e-16
C27 clk__27 0 6.293788605196406e-16
C28 clk__25 0 9.076955352400511e-16
C29 clk__29 0 4.9369587365019274e-16
C30 clk__30 0 4.9369587365019274e-16
C31 clk__28 0 3.0075404755403023e-16
C32 clk__32 0 5.111337037208272e-16
C33 clk__33 0 5.111337037208272e-16
C34 clk__31 0 3.801569012753865e-16
C35 clk__35 0 1.1860122099604615e-15
C36 clk__36 0 1.1860122099604615e-15
C37 clk__34 0 6.502016742967661e-16
C38 clk__38 0 9.393660743258234e-16
C39 clk__39 0 9.393660743258234e-16
C40 clk__37 0 7.235550260080927e-16
C41 clk__41 0 5.077439776903621e-16
C42 clk__42 0 5.077439776903621e-16
C43 clk__40 0 3.947583343661085e-16
C44 clk__44 0 1.1755933236998584e-15
C45 clk__45 0 1.1755933236998584e-15
C46 clk__43 0 7.216886930758853e-16
C47 clk__47 0 3.5257005611358255e-16
C48 clk__48 0 3.5257005611358255e-16
C49 clk__46 0 2.6206485402975915e-16
C50 clk__50 0 9.89373449967099e-16
C51 clk__51 0 9.89373449967099e-16
C52 clk__49 0 6.165168451616021e-16
C53 clk__52 0 2.735840283278319e-16
C54 clk__53 0 2.735840283278319e-16
C55 s0__CLK 0 1.3679201416391595e-16
C56 clk__54 0 1.0781222145786772e-16
C57 clk__55 0 1.0781222145786772e-16
C58 s1__CLK 0 5.390611072893386e-17
C59 clk__56 0 2.4918009882994577e-16
C60 clk__57 0 2.4918009882994577e-16
C61 s2__CLK 0 1.2459004941497288e-16
C62 clk__58 0 1.1439113863307074e-16
C63 clk__59 0 1.1439113863307074e-16
C64 s3__CLK 0 5.719556931653537e-17
C65 clk__60 0 2.8177269104185504e-16
C66 clk__61 0 2.8177269104185504e-16
C67 s4__CLK 0 1.4088634552092752e-16
C68 clk__62 0 2.6778406245191233e-16
C69 clk__63 0 2.6778406245191233e-16
C70 s5__CLK 0 1.3389203122595617e-16
C71 clk__64 0 1.7155965194593575e-16
C72 clk__65 0 1.7155965194593575e-16
C73 s6__CLK 0 8.577982597296788e-17
C74 clk__66 0 2.4366024035610534e-16
C75 clk__67 0 2.4366024035610534e-16
C76 s7__CLK 0 1.2183012017805267e-16
.ends clk
