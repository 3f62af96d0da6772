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
* coord clk:1 0.0 -9.736210131921993
* coord clk:2 0.0 -3.245403377307331
* coord clk:3 0.0 -6.490806754614662
* coord clk:4 16.643240721287356 0.0
* coord clk:5 5.547746907095785 0.0
* coord clk:6 11.09549381419157 0.0
* coord clk:7 30.30577952601683 0.0
* coord clk:8 21.19742032286385 0.0
* coord clk:9 25.75159992444034 0.0
* coord clk:10 0.0 8.19477829274157
* coord clk:11 0.0 2.7315927642471904
* coord clk:12 0.0 5.463185528494381
* coord clk:13 16.643240721287356 7.273440398428068
* coord clk:14 16.643240721287356 2.424480132809356
* coord clk:15 16.643240721287356 4.848960265618712
* coord clk:16 -15.334803652427274 8.19477829274157
* coord clk:17 -5.111601217475758 8.19477829274157
* coord clk:18 -10.223202434951515 8.19477829274157
* coord clk:19 -0.09273070747546086 0.0
* coord clk:20 11.064583578366417 0.0
* coord clk:21 5.485926435445478 0.0
* coord clk:22 54.43112462273881 0.0
* coord clk:23 38.347561224924156 0.0
* coord clk:24 46.38934292383148 0.0
* coord clk:25 -15.334803652427274 -9.77616584885493
* coord clk:26 -15.334803652427274 2.2044635788760703
* coord clk:27 -15.334803652427274 -3.7858511349894304
* coord clk:28 16.643240721287356 10.854414980249743
* coord clk:29 16.643240721287356 3.6181383267499143
* coord clk:30 16.643240721287356 7.236276653499829
* coord clk:31 -0.09273070747546086 -24.469205495328254
* coord clk:32 -0.09273070747546086 -8.156401831776085
* coord clk:33 -0.09273070747546086 -16.31280366355217
* coord clk:34 0.0 -11.279720040686737
* coord clk:35 0.0 -3.7599066802289123
* coord clk:36 0.0 -7.519813360457825
* coord clk:37 47.00903832383499 0.0
* coord clk:38 35.87353245862288 0.0
* coord clk:39 41.44128539122894 0.0
* coord s0:CLK 0.0 -14.564068123012982
* coord clk:40 0.0 -11.345496128952323
* coord clk:41 0.0 -12.954782125982652
* coord s1:CLK 18.825316767262184 7.273440398428068
* coord clk:42 17.370599403278966 7.273440398428068
* coord clk:43 18.097958085270573 7.273440398428068
* coord s2:CLK 54.43112462273881 -6.241790573933741
* coord clk:44 54.43112462273881 -2.080596857977914
* coord clk:45 54.43112462273881 -4.161193715955828
* coord s3:CLK -15.334803652427274 -7.231049567829383
* coord clk:46 -15.334803652427274 -8.927793755179747
* coord clk:47 -15.334803652427274 -8.079421661504565
* coord s4:CLK 10.680240316719987 10.854414980249743
* coord clk:48 14.6555739197649 10.854414980249743
* coord clk:49 12.667907118242443 10.854414980249743
* coord s5:CLK -0.09273070747546086 -21.226058486842245
* coord clk:50 -0.09273070747546086 -23.388156492499583
* coord clk:51 -0.09273070747546086 -22.307107489670916
* coord s6:CLK 0.0 -17.060261239398795
* coord clk:52 0.0 -13.206567106924089
* coord clk:53 0.0 -15.133414173161443
* coord s7:CLK 53.459578404250976 0.0
* coord clk:54 49.15921835064032 0.0
* coord clk:55 51.309398377445646 0.0
.subckt clk drv__GCLK s0__CLK s1__CLK s2__CLK s3__CLK s4__CLK s5__CLK s6__CLK s7__CLK
R1 drv__GCLK clk__2 166.80432192380262
R2 clk__2 clk__3 166.80432192380262
R3 clk__3 clk__1 166.80432192380262
R4 drv__GCLK clk__5 285.13810255869276
R5 clk__5 clk__6 285.13810255869276
R6 clk__6 clk__4 285.13810255869276
R7 clk__4 clk__8 234.07162440018714
R8 clk__8 clk__9 234.07162440018714
R9 clk__9 clk__7 234.07162440018714
R10 drv__GCLK clk__11 140.39594646328926
R11 clk__11 clk__12 140.39594646328926
R12 clk__12 clk__10 140.39594646328926
R13 clk__4 clk__14 124.61124783401575
R14 clk__14 clk__15 124.61124783401575
R15 clk__15 clk__13 124.61124783401575
R16 clk__10 clk__17 262.72147893472325
R17 clk__17 clk__18 262.72147893472325
R18 clk__18 clk__16 262.72147893472325
R19 clk__4 clk__20 286.7267990404218
R20 clk__20 clk__21 286.7267990404218
R21 clk__21 clk__19 286.7267990404218
R22 clk__7 clk__23 413.3242581569096
R23 clk__23 clk__24 413.3242581569096
R24 clk__24 clk__22 413.3242581569096
R25 clk__16 clk__26 307.88480438001653
R26 clk__26 clk__27 307.88480438001653
R27 clk__27 clk__25 307.88480438001653
R28 clk__4 clk__29 185.96181739379802
R29 clk__29 clk__30 185.96181739379802
R30 clk__30 clk__28 185.96181739379802
R31 clk__19 clk__32 419.2154005879786
R32 clk__32 clk__33 419.2154005879786
R33 clk__33 clk__31 419.2154005879786
R34 drv__GCLK clk__35 193.24829963439344
R35 clk__35 clk__36 193.24829963439344
R36 clk__36 clk__34 193.24829963439344
R37 clk__7 clk__38 286.16635425244663
R38 clk__38 clk__39 286.16635425244663
R39 clk__39 clk__37 286.16635425244663
R40 clk__1 clk__40 82.71263331796755
R41 clk__40 clk__41 82.71263331796755
R42 clk__41 s0__CLK 82.71263331796755
R43 clk__13 clk__42 37.38412691419093
R44 clk__42 clk__43 37.38412691419093
R45 clk__43 s1__CLK 37.38412691419093
R46 clk__22 clk__44 106.93664476917664
R47 clk__44 clk__45 106.93664476917664
R48 clk__45 s2__CLK 106.93664476917664
R49 clk__25 clk__46 43.603865335832714
R50 clk__46 clk__47 43.603865335832714
R51 clk__47 s3__CLK 43.603865335832714
R52 clk__28 clk__48 102.16030936452984
R53 clk__48 clk__49 102.16030936452984
R54 clk__49 s4__CLK 102.16030936452984
R55 clk__31 clk__50 55.5627837032854
R56 clk__50 clk__51 55.5627837032854
R57 clk__51 s5__CLK 55.5627837032854
R58 clk__34 clk__52 99.03435134810784
R59 clk__52 clk__53 99.03435134810784
R60 clk__53 s6__CLK 99.03435134810784
R61 clk__37 clk__54 110.5130178557161
R62 clk__54 clk__55 110.5130178557161
R63 clk__55 s7__CLK 110.5130178557161
C1 drv__GCLK 0 1.1046904168298812e-15
C2 clk__2 0 4.6911981278639747e-16
C3 clk__3 0 4.6911981278639747e-16
C4 clk__1 0 3.508702471855673e-16
C5 clk__5 0 8.019212676737887e-16
C6 clk__6 0 8.019212676737887e-16
C7 clk__4 0 1.5700335709824904e-15
C8 clk__8 0 6.583021072282804e-16
C9 clk__9 0 6.583021072282804e-16
C10 clk__7 0 1.312773364339454e-15
C11 clk__11 0 3.9484900247916715e-16
C12 clk__12 0 3.9484900247916715e-16
C13 clk__10 0 5.668629234320353e-16
C14 clk__14 0 3.504561787174596e-16
C15 clk__15 0 3.504561787174596e-16
C16 clk__13 0 2.2779757442033235e-16
C17 clk__17 0 7.388768443849033e-16
C18 clk__18 0 7.388768443849033e-16
C19 clk__16 0 8.023854229797238e-16
C20 clk__20 0 8.063893113520788e-16
C21 clk__21 0 8.063893113520788e-16
C22 clk__19 0 9.926945198667401e-16
C23 clk__23 0 1.1624315027953547e-15
C24 clk__24 0 1.1624315027953547e-15
C25 clk__22 0 7.315898490096021e-16
C26 clk__26 0 8.658940015745443e-16
C27 clk__27 0 8.658940015745443e-16
C28 clk__25 0 4.9426266967159915e-16
C29 clk__29 0 5.229982769933734e-16
C30 clk__30 0 5.229982769933734e-16
C31 clk__28 0 4.0515676274332146e-16
C32 clk__32 0 1.1789997283814013e-15
C33 clk__33 0 1.1789997283814013e-15
C34 clk__31 0 6.676321403456413e-16
C35 clk__35 0 5.434907507204091e-16
C36 clk__36 0 5.434907507204091e-16
C37 clk__34 0 4.110072836489761e-16
C38 clk__38 0 8.048131186552726e-16
C39 clk__39 0 8.048131186552726e-16
C40 clk__37 0 5.57809745674978e-16
C41 clk__40 0 2.3262068158473712e-16
C42 clk__41 0 2.3262068158473712e-16
C43 s0__CLK 0 1.1631034079236856e-16
C44 clk__42 0 1.051389701232051e-16
C45 clk__43 0 1.051389701232051e-16
C46 s1__CLK 0 5.256948506160255e-17
C47 clk__44 0 3.007481952238495e-16
C48 clk__45 0 3.007481952238495e-16
C49 s2__CLK 0 1.5037409761192475e-16
C50 clk__46 0 1.2263133776865394e-16
C51 clk__47 0 1.2263133776865394e-16
C52 s3__CLK 0 6.131566888432697e-17
C53 clk__48 0 2.8731524849326956e-16
C54 clk__49 0 2.8731524849326956e-16
C55 s4__CLK 0 1.4365762424663478e-16
C56 clk__50 0 1.5626455230988132e-16
C57 clk__51 0 1.5626455230988132e-16
C58 s5__CLK 0 7.813227615494066e-17
C59 clk__52 0 2.785238165775431e-16
C60 clk__53 0 2.785238165775431e-16
C61 s6__CLK 0 1.3926190828877155e-16
C62 clk__54 0 3.108063726946833e-16
C63 clk__55 0 3.108063726946833e-16
C64 s7__CLK 0 1.5540318634734165e-16
.ends clk
