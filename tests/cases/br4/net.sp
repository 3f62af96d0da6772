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
* coord clk:1 0.0 15.226551056287231
* coord clk:2 0.0 5.075517018762411
* coord clk:3 0.0 10.151034037524822
* coord clk:4 0.0 8.609830578375188
* coord clk:5 0.0 13.020977563649884
* coord clk:6 0.0 10.815404071012537
* coord clk:7 -12.529731687545452 8.609830578375188
* coord clk:8 -4.1765772291818175 8.609830578375188
* coord clk:9 -8.353154458363635 8.609830578375188
* coord clk:10 0.0 17.100386901255757
* coord clk:11 0.0 11.440016019335378
* coord clk:12 0.0 14.270201460295567
* coord clk:13 0.0 32.97921491652572
* coord clk:14 0.0 22.393329573012412
* coord clk:15 0.0 27.686272244769064
* coord clk:16 -14.543070476784125 32.97921491652572
* coord clk:17 -4.8476901589280414 32.97921491652572
* coord clk:18 -9.695380317856083 32.97921491652572
* coord clk:19 -14.543070476784125 12.200280565639133
* coord clk:20 -14.543070476784125 26.05290346623019
* coord clk:21 -14.543070476784125 19.126592015934662
* coord clk:22 -12.529731687545452 -3.7846852746733877
* coord clk:23 -12.529731687545452 4.478325294025663
* coord clk:24 -12.529731687545452 0.34682000967613824
* coord clk:25 -12.529731687545452 19.795842480635002
* coord clk:26 -12.529731687545452 4.075490643762742
* coord clk:27 -12.529731687545452 11.935666562198872
* coord clk:28 -12.529731687545452 36.972874817525955
* coord clk:29 -12.529731687545452 25.52151992626532
* coord clk:30 -12.529731687545452 31.247197371895638
* coord clk:31 -23.856073582583342 15.226551056287231
* coord clk:32 -7.95202452752778 15.226551056287231
* coord clk:33 -15.90404905505556 15.226551056287231
* coord clk:34 -4.861816578511589 -3.7846852746733877
* coord clk:35 -9.973759984534164 -3.7846852746733877
* coord clk:36 -7.417788281522877 -3.7846852746733877
* coord clk:37 -12.529731687545452 11.087711404448909
* coord clk:38 -12.529731687545452 1.1727802850340447
* coord clk:39 -12.529731687545452 6.130245844741477
* coord clk:40 -14.543070476784125 8.807569194340775
* coord clk:41 -14.543070476784125 24.921999675797405
* coord clk:42 -14.543070476784125 16.86478443506909
* coord clk:43 -14.543070476784125 2.7248576300748137
* coord clk:44 -14.543070476784125 9.04180625378436
* coord clk:45 -14.543070476784125 5.883331941929587
* coord clk:46 17.823418479300564 32.97921491652572
* coord clk:47 5.941139493100188 32.97921491652572
* coord clk:48 11.882278986200376 32.97921491652572
* coord clk:49 -12.529731687545452 -20.4250012876143
* coord clk:50 -12.529731687545452 -9.331457278987026
* coord clk:51 -12.529731687545452 -14.878229283300664
* coord s0:CLK -12.529731687545452 33.36587447577642
* coord clk:52 -12.529731687545452 35.77054137027611
* coord clk:53 -12.529731687545452 34.568207923026264
* coord s1:CLK -23.856073582583342 10.276199348612373
* coord clk:54 -23.856073582583342 13.576433820395613
* coord clk:55 -23.856073582583342 11.926316584503992
* coord s2:CLK -4.861816578511589 -9.839490464274544
* coord clk:56 -4.861816578511589 -5.802953671207106
* coord clk:57 -4.861816578511589 -7.821222067740825
* coord s3:CLK -9.227851529013481 11.087711404448909
* coord clk:58 -11.429104968034794 11.087711404448909
* coord clk:59 -10.328478248524139 11.087711404448909
* coord s4:CLK -20.69838274504749 8.807569194340775
* coord clk:60 -16.594841232871914 8.807569194340775
* coord clk:61 -18.6466119889597 8.807569194340775
* coord s5:CLK -11.3983394452329 2.7248576300748137
* coord clk:62 -13.494826799600384 2.7248576300748137
* coord clk:63 -12.44658312241664 2.7248576300748137
* coord s6:CLK 17.823418479300564 28.21971884003483
* coord clk:64 17.823418479300564 31.39271622436209
* coord clk:65 17.823418479300564 29.80621753219846
* coord s7:CLK -15.554110604223101 -20.4250012876143
* coord clk:66 -13.537857993104668 -20.4250012876143
* coord clk:67 -14.545984298663885 -20.4250012876143
.subckt clk drv__GCLK s0__CLK s1__CLK s2__CLK s3__CLK s4__CLK s5__CLK s6__CLK s7__CLK
R1 drv__GCLK clk__2 260.8668557650335
R2 clk__2 clk__3 260.8668557650335
R3 clk__3 clk__1 260.8668557650335
R4 clk__1 clk__5 113.36008135843102
R5 clk__5 clk__6 113.36008135843102
R6 clk__6 clk__4 113.36008135843102
R7 clk__4 clk__8 214.6639575059808
R8 clk__8 clk__9 214.6639575059808
R9 clk__9 clk__7 214.6639575059808
R10 clk__4 clk__11 145.46332412757496
R11 clk__11 clk__12 145.46332412757496
R12 clk__12 clk__10 145.46332412757496
R13 clk__10 clk__14 272.04190379454396
R14 clk__14 clk__15 272.04190379454396
R15 clk__15 clk__13 272.04190379454396
R16 clk__13 clk__17 249.15721586744044
R17 clk__17 clk__18 249.15721586744044
R18 clk__18 clk__16 249.15721586744044
R19 clk__16 clk__20 355.99232224198435
R20 clk__20 clk__21 355.99232224198435
R21 clk__21 clk__19 355.99232224198435
R22 clk__7 clk__23 212.34739025024096
R23 clk__23 clk__24 212.34739025024096
R24 clk__24 clk__22 212.34739025024096
R25 clk__22 clk__26 403.9902476974536
R26 clk__26 clk__27 403.9902476974536
R27 clk__27 clk__25 403.9902476974536
R28 clk__25 clk__29 294.283216240806
R29 clk__29 clk__30 294.283216240806
R30 clk__30 clk__28 294.283216240806
R31 clk__1 clk__32 408.7109998437981
R32 clk__32 clk__33 408.7109998437981
R33 clk__33 clk__31 408.7109998437981
R34 clk__22 clk__35 131.36953321684144
R35 clk__35 clk__36 131.36953321684144
R36 clk__36 clk__34 131.36953321684144
R37 clk__22 clk__38 254.7993531188389
R38 clk__38 clk__39 254.7993531188389
R39 clk__39 clk__37 254.7993531188389
R40 clk__16 clk__41 414.11749744923726
R41 clk__41 clk__42 414.11749744923726
R42 clk__42 clk__40 414.11749744923726
R43 clk__19 clk__44 162.33642005383098
R44 clk__44 clk__45 162.33642005383098
R45 clk__45 clk__43 162.33642005383098
R46 clk__13 clk__47 305.35734064081965
R47 clk__47 clk__48 305.35734064081965
R48 clk__48 clk__46 305.35734064081965
R49 clk__22 clk__50 285.0879953829085
R50 clk__50 clk__51 285.0879953829085
R51 clk__51 clk__49 285.0879953829085
R52 clk__28 clk__52 61.79645242164494
R53 clk__52 clk__53 61.79645242164494
R54 clk__53 s0__CLK 61.79645242164494
R55 clk__31 clk__54 84.81124058484518
R56 clk__54 clk__55 84.81124058484518
R57 clk__55 s1__CLK 84.81124058484518
R58 clk__34 clk__56 103.73314260348317
R59 clk__56 clk__57 103.73314260348317
R60 clk__57 s2__CLK 103.73314260348317
R61 clk__37 clk__58 56.56902156536118
R62 clk__58 clk__59 56.56902156536118
R63 clk__59 s3__CLK 56.56902156536118
R64 clk__40 clk__60 105.45506672771963
R65 clk__60 clk__61 105.45506672771963
R66 clk__61 s4__CLK 105.45506672771963
R67 clk__43 clk__62 53.87668510058051
R68 clk__62 clk__63 53.87668510058051
R69 clk__63 s5__CLK 53.87668510058051
R70 clk__46 clk__64 81.5414319310033
R71 clk__64 clk__65 81.5414319310033
R72 clk__65 s6__CLK 81.5414319310033
R73 clk__49 clk__66 51.814768539457594
R74 clk__66 clk__67 51.814768539457594
R75 clk__67 s7__CLK 51.814768539457594
C1 drv__GCLK 0 3.668304547725439e-16
C2 clk__2 0 7.336609095450878e-16
C3 clk__3 0 7.336609095450878e-16
C4 clk__1 0 1.1009657728809685e-15
C5 clk__5 0 3.18813442787236e-16
C6 clk__6 0 3.18813442787236e-16
C7 clk__4 0 6.658169899967965e-16
C8 clk__8 0 6.037200619010026e-16
C9 clk__9 0 6.037200619010026e-16
C10 clk__7 0 6.004625096242211e-16
C11 clk__11 0 4.091004753053544e-16
C12 clk__12 0 4.091004753053544e-16
C13 clk__10 0 5.870950227825535e-16
C14 clk__14 0 7.650895702597528e-16
C15 clk__15 0 7.650895702597528e-16
C16 clk__13 0 1.1623020538153908e-15
C17 clk__17 0 7.007287647828895e-16
C18 clk__18 0 7.007287647828895e-16
C19 clk__16 0 1.4332912822218475e-15
C20 clk__20 0 1.0011913938287684e-15
C21 clk__21 0 1.0011913938287684e-15
C22 clk__19 0 7.28872848566532e-16
C23 clk__23 0 5.972049573474395e-16
C24 clk__24 0 5.972049573474395e-16
C25 clk__22 0 1.8106128577608624e-15
C26 clk__26 0 1.1361805688340243e-15
C27 clk__27 0 1.1361805688340243e-15
C28 clk__25 0 9.819107589612206e-16
C29 clk__29 0 8.276409490884169e-16
C30 clk__30 0 8.276409490884169e-16
C31 clk__28 0 5.007185232774672e-16
C32 clk__32 0 1.1494571934296132e-15
C33 clk__33 0 1.1494571934296132e-15
C34 clk__31 0 6.939899948802555e-16
C35 clk__35 0 3.6946315369857863e-16
C36 clk__36 0 3.6946315369857863e-16
C37 clk__34 0 3.3060091607456554e-16
C38 clk__38 0 7.165966891901497e-16
C39 clk__39 0 7.165966891901497e-16
C40 clk__37 0 4.3784559043434784e-16
C41 clk__41 0 1.1646624058320372e-15
C42 clk__42 0 1.1646624058320372e-15
C43 clk__40 0 7.306219084268855e-16
C44 clk__44 0 4.5655430330429564e-16
C45 clk__45 0 4.5655430330429564e-16
C46 clk__43 0 3.040384392987642e-16
C47 clk__47 0 8.587857725881392e-16
C48 clk__48 0 8.587857725881392e-16
C49 clk__46 0 5.440562860208499e-16
C50 clk__50 0 8.017803464515322e-16
C51 clk__51 0 8.017803464515322e-16
C52 clk__49 0 4.737519978969057e-16
C53 clk__52 0 1.7379609746651767e-16
C54 clk__53 0 1.7379609746651767e-16
C55 s0__CLK 0 8.689804873325883e-17
C56 clk__54 0 2.3852279633089776e-16
C57 clk__55 0 2.3852279633089776e-16
C58 s1__CLK 0 1.1926139816544888e-16
C59 clk__56 0 2.9173867845055246e-16
C60 clk__57 0 2.9173867845055246e-16
C61 s2__CLK 0 1.4586933922527623e-16
C62 clk__58 0 1.5909449167854592e-16
C63 clk__59 0 1.5909449167854592e-16
C64 s3__CLK 0 7.954724583927296e-17
C65 clk__60 0 2.965814110217337e-16
C66 clk__61 0 2.965814110217337e-16
C67 s4__CLK 0 1.4829070551086684e-16
C68 clk__62 0 1.5152257529323274e-16
C69 clk__63 0 1.5152257529323274e-16
C70 s5__CLK 0 7.576128764661637e-17
C71 clk__64 0 2.2932679945356055e-16
C72 clk__65 0 2.2932679945356055e-16
C73 s6__CLK 0 1.1466339972678027e-16
C74 clk__66 0 1.4572364934227916e-16
C75 clk__67 0 1.4572364934227916e-16
C76 s7__CLK 0 7.286182467113958e-17
.ends clk
