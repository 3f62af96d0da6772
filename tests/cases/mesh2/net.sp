* wirereduce.spice: net clk written by wirereduce (wirereduce.spice.write_spice)
* node names: INSTANCE:PIN and NET:N with ':' written as '__'; ground is 0
* driver drv:GCLK ICGx2_ASAP7_75t_SL
* sink s0:CLK s0 DFFHQNx1_ASAP7_75t_R CLK
* sink s1:CLK s1 DHLx1_ASAP7_75t_L CLK
* sink s2:CLK s2 DLLx1_ASAP7_75t_R CLK
* sink s3:CLK s3 SDFHx1_ASAP7_75t_R CLK
* coord clk:1 -40.0 -40.0
* coord clk:2 -40.0 -20.0
* coord clk:3 -40.0 0.0
* coord clk:4 -40.0 20.0
* coord clk:5 -40.0 40.0
* coord clk:6 -20.0 -40.0
* coord clk:7 -20.0 -20.0
* coord clk:8 -20.0 0.0
* coord clk:9 -20.0 20.0
* coord clk:10 -20.0 40.0
* coord clk:11 0.0 -40.0
* coord clk:12 0.0 -20.0
* coord drv:GCLK 0.0 0.0
* coord clk:13 0.0 20.0
* coord clk:14 0.0 40.0
* coord clk:15 20.0 -40.0
* coord clk:16 20.0 -20.0
* coord clk:17 20.0 0.0
* coord clk:18 20.0 20.0
* coord clk:19 20.0 40.0
* coord clk:20 40.0 -40.0
* coord clk:21 40.0 -20.0
* coord clk:22 40.0 0.0
* coord clk:23 40.0 20.0
* coord clk:24 40.0 40.0
* coord clk:25 -30.0 -40.0
* coord clk:26 -40.0 -30.0
* coord clk:27 -30.0 -20.0
* coord clk:28 -40.0 -10.0
* coord clk:29 -30.0 0.0
* coord clk:30 -40.0 10.0
* coord clk:31 -30.0 20.0
* coord clk:32 -40.0 30.0
* coord clk:33 -30.0 40.0
* coord clk:34 -10.0 -40.0
* coord clk:35 -20.0 -30.0
* coord clk:36 -10.0 -20.0
* coord clk:37 -20.0 -10.0
* coord clk:38 -10.0 0.0
* coord clk:39 -20.0 10.0
* coord clk:40 -10.0 20.0
* coord clk:41 -20.0 30.0
* coord clk:42 -10.0 40.0
* coord clk:43 10.0 -40.0
* coord clk:44 0.0 -30.0
* coord clk:45 10.0 -20.0
* coord clk:46 0.0 -10.0
* coord clk:47 10.0 0.0
* coord clk:48 0.0 10.0
* coord clk:49 10.0 20.0
* coord clk:50 0.0 30.0
* coord clk:51 10.0 40.0
* coord clk:52 30.0 -40.0
* coord clk:53 20.0 -30.0
* coord clk:54 30.0 -20.0
* coord clk:55 20.0 -10.0
* coord clk:56 30.0 0.0
* coord clk:57 20.0 10.0
* coord clk:58 30.0 20.0
* coord clk:59 20.0 30.0
* coord clk:60 30.0 40.0
* coord clk:61 40.0 -30.0
* coord clk:62 40.0 -10.0
* coord clk:63 40.0 10.0
* coord clk:64 40.0 30.0
* coord s0:CLK -10.0 -20.0
* coord clk:65 -15.0 -20.0
* coord s1:CLK 30.0 -20.0
* coord clk:66 25.0 -20.0
* coord s2:CLK -10.0 20.0
* coord clk:67 -15.0 20.0
* coord s3:CLK 30.0 20.0
* coord clk:68 25.0 20.0
.subckt clk drv__GCLK s0__CLK s1__CLK s2__CLK s3__CLK
R1 clk__1 clk__25 924.6219999999999
L1 clk__25 clk__6 2.8433016546127197e-11
R2 clk__1 clk__26 924.6219999999999
L2 clk__26 clk__2 2.8433016546127197e-11
R3 clk__2 clk__27 924.6219999999999
L3 clk__27 clk__7 2.8433016546127197e-11
R4 clk__2 clk__28 924.6219999999999
L4 clk__28 clk__3 2.8433016546127197e-11
R5 clk__3 clk__29 924.6219999999999
L5 clk__29 clk__8 2.8433016546127197e-11
R6 clk__3 clk__30 924.6219999999999
L6 clk__30 clk__4 2.8433016546127197e-11
R7 clk__4 clk__31 924.6219999999999
L7 clk__31 clk__9 2.8433016546127197e-11
R8 clk__4 clk__32 924.6219999999999
L8 clk__32 clk__5 2.8433016546127197e-11
R9 clk__5 clk__33 924.6219999999999
L9 clk__33 clk__10 2.8433016546127197e-11
R10 clk__6 clk__34 924.6219999999999
L10 clk__34 clk__11 2.8433016546127197e-11
R11 clk__6 clk__35 924.6219999999999
L11 clk__35 clk__7 2.8433016546127197e-11
R12 clk__7 clk__36 924.6219999999999
L12 clk__36 clk__12 2.8433016546127197e-11
R13 clk__7 clk__37 924.6219999999999
L13 clk__37 clk__8 2.8433016546127197e-11
R14 clk__8 clk__38 924.6219999999999
L14 clk__38 drv__GCLK 2.8433016546127197e-11
R15 clk__8 clk__39 924.6219999999999
L15 clk__39 clk__9 2.8433016546127197e-11
R16 clk__9 clk__40 924.6219999999999
L16 clk__40 clk__13 2.8433016546127197e-11
R17 clk__9 clk__41 924.6219999999999
L17 clk__41 clk__10 2.8433016546127197e-11
R18 clk__10 clk__42 924.6219999999999
L18 clk__42 clk__14 2.8433016546127197e-11
R19 clk__11 clk__43 924.6219999999999
L19 clk__43 clk__15 2.8433016546127197e-11
R20 clk__11 clk__44 924.6219999999999
L20 clk__44 clk__12 2.8433016546127197e-11
R21 clk__12 clk__45 924.6219999999999
L21 clk__45 clk__16 2.8433016546127197e-11
R22 clk__12 clk__46 924.6219999999999
L22 clk__46 drv__GCLK 2.8433016546127197e-11
R23 drv__GCLK clk__47 924.6219999999999
L23 clk__47 clk__17 2.8433016546127197e-11
R24 drv__GCLK clk__48 924.6219999999999
L24 clk__48 clk__13 2.8433016546127197e-11
R25 clk__13 clk__49 924.6219999999999
L25 clk__49 clk__18 2.8433016546127197e-11
R26 clk__13 clk__50 924.6219999999999
L26 clk__50 clk__14 2.8433016546127197e-11
R27 clk__14 clk__51 924.6219999999999
L27 clk__51 clk__19 2.8433016546127197e-11
R28 clk__15 clk__52 924.6219999999999
L28 clk__52 clk__20 2.8433016546127197e-11
R29 clk__15 clk__53 924.6219999999999
L29 clk__53 clk__16 2.8433016546127197e-11
R30 clk__16 clk__54 924.6219999999999
L30 clk__54 clk__21 2.8433016546127197e-11
R31 clk__16 clk__55 924.6219999999999
L31 clk__55 clk__17 2.8433016546127197e-11
R32 clk__17 clk__56 924.6219999999999
L32 clk__56 clk__22 2.8433016546127197e-11
R33 clk__17 clk__57 924.6219999999999
L33 clk__57 clk__18 2.8433016546127197e-11
R34 clk__18 clk__58 924.6219999999999
L34 clk__58 clk__23 2.8433016546127197e-11
R35 clk__18 clk__59 924.6219999999999
L35 clk__59 clk__19 2.8433016546127197e-11
R36 clk__19 clk__60 924.6219999999999
L36 clk__60 clk__24 2.8433016546127197e-11
R37 clk__20 clk__61 924.6219999999999
L37 clk__61 clk__21 2.8433016546127197e-11
R38 clk__21 clk__62 924.6219999999999
L38 clk__62 clk__22 2.8433016546127197e-11
R39 clk__22 clk__63 924.6219999999999
L39 clk__63 clk__23 2.8433016546127197e-11
R40 clk__23 clk__64 924.6219999999999
L40 clk__64 clk__24 2.8433016546127197e-11
R41 clk__7 clk__65 462.31099999999997
L41 clk__65 s0__CLK 1.4216508273063599e-11
R42 clk__16 clk__66 462.31099999999997
L42 clk__66 s1__CLK 1.4216508273063599e-11
R43 clk__9 clk__67 462.31099999999997
L43 clk__67 s2__CLK 1.4216508273063599e-11
R44 clk__18 clk__68 462.31099999999997
L44 clk__68 s3__CLK 1.4216508273063599e-11
C1 clk__1 0 3.69084e-15
C2 clk__6 0 5.53626e-15
C3 clk__2 0 5.53626e-15
C4 clk__7 0 8.30439e-15
C5 clk__3 0 5.53626e-15
C6 clk__8 0 7.38168e-15
C7 clk__4 0 5.53626e-15
C8 clk__9 0 8.30439e-15
C9 clk__5 0 3.69084e-15
C10 clk__10 0 5.53626e-15
C11 clk__11 0 5.53626e-15
C12 clk__12 0 7.38168e-15
C13 drv__GCLK 0 7.38168e-15
C14 clk__13 0 7.38168e-15
C15 clk__14 0 5.53626e-15
C16 clk__15 0 5.53626e-15
C17 clk__16 0 8.30439e-15
C18 clk__17 0 7.38168e-15
C19 clk__18 0 8.30439e-15
C20 clk__19 0 5.53626e-15
C21 clk__20 0 3.69084e-15
C22 clk__21 0 5.53626e-15
C23 clk__22 0 5.53626e-15
C24 clk__23 0 5.53626e-15
C25 clk__24 0 3.69084e-15
C26 s0__CLK 0 9.2271e-16
C27 s1__CLK 0 9.2271e-16
C28 s2__CLK 0 9.2271e-16
C29 s3__CLK 0 9.2271e-16
.ends clk
