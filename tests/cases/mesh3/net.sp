* wirereduce.spice: net clk written by wirereduce (wirereduce.spice.write_spice)
* node names: INSTANCE:PIN and NET:N with ':' written as '__'; ground is 0
* driver drv:GCLK ICGx2_ASAP7_75t_SL
* sink s0:CLK s0 DFFHQNx1_ASAP7_75t_R CLK
* sink s1:CLK s1 DHLx1_ASAP7_75t_L CLK
* sink s2:CLK s2 DLLx1_ASAP7_75t_R CLK
* sink s3:CLK s3 SDFHx1_ASAP7_75t_R CLK
* coord clk:1 -72.0 -72.0
* coord clk:2 -72.0 -48.0
* coord clk:3 -72.0 -24.0
* coord clk:4 -72.0 0.0
* coord clk:5 -72.0 24.0
* coord clk:6 -72.0 48.0
* coord clk:7 -72.0 72.0
* coord clk:8 -48.0 -72.0
* coord clk:9 -48.0 -48.0
* coord clk:10 -48.0 -24.0
* coord clk:11 -48.0 0.0
* coord clk:12 -48.0 24.0
* coord clk:13 -48.0 48.0
* coord clk:14 -48.0 72.0
* coord clk:15 -24.0 -72.0
* coord clk:16 -24.0 -48.0
* coord clk:17 -24.0 -24.0
* coord clk:18 -24.0 0.0
* coord clk:19 -24.0 24.0
* coord clk:20 -24.0 48.0
* coord clk:21 -24.0 72.0
* coord clk:22 0.0 -72.0
* coord clk:23 0.0 -48.0
* coord clk:24 0.0 -24.0
* coord drv:GCLK 0.0 0.0
* coord clk:25 0.0 24.0
* coord clk:26 0.0 48.0
* coord clk:27 0.0 72.0
* coord clk:28 24.0 -72.0
* coord clk:29 24.0 -48.0
* coord clk:30 24.0 -24.0
* coord clk:31 24.0 0.0
* coord clk:32 24.0 24.0
* coord clk:33 24.0 48.0
* coord clk:34 24.0 72.0
* coord clk:35 48.0 -72.0
* coord clk:36 48.0 -48.0
* coord clk:37 48.0 -24.0
* coord clk:38 48.0 0.0
* coord clk:39 48.0 24.0
* coord clk:40 48.0 48.0
* coord clk:41 48.0 72.0
* coord clk:42 72.0 -72.0
* coord clk:43 72.0 -48.0
* coord clk:44 72.0 -24.0
* coord clk:45 72.0 0.0
* coord clk:46 72.0 24.0
* coord clk:47 72.0 48.0
* coord clk:48 72.0 72.0
* coord clk:49 -60.0 -72.0
* coord clk:50 -72.0 -60.0
* coord clk:51 -60.0 -48.0
* coord clk:52 -72.0 -36.0
* coord clk:53 -60.0 -24.0
* coord clk:54 -72.0 -12.0
* coord clk:55 -60.0 0.0
* coord clk:56 -72.0 12.0
* coord clk:57 -60.0 24.0
* coord clk:58 -72.0 36.0
* coord clk:59 -60.0 48.0
* coord clk:60 -72.0 60.0
* coord clk:61 -60.0 72.0
* coord clk:62 -36.0 -72.0
* coord clk:63 -48.0 -60.0
* coord clk:64 -36.0 -48.0
* coord clk:65 -48.0 -36.0
* coord clk:66 -36.0 -24.0
* coord clk:67 -48.0 -12.0
* coord clk:68 -36.0 0.0
* coord clk:69 -48.0 12.0
* coord clk:70 -36.0 24.0
* coord clk:71 -48.0 36.0
* coord clk:72 -36.0 48.0
* coord clk:73 -48.0 60.0
* coord clk:74 -36.0 72.0
* coord clk:75 -12.0 -72.0
* coord clk:76 -24.0 -60.0
* coord clk:77 -12.0 -48.0
* coord clk:78 -24.0 -36.0
* coord clk:79 -12.0 -24.0
* coord clk:80 -24.0 -12.0
* coord clk:81 -12.0 0.0
* coord clk:82 -24.0 12.0
* coord clk:83 -12.0 24.0
* coord clk:84 -24.0 36.0
* coord clk:85 -12.0 48.0
* coord clk:86 -24.0 60.0
* coord clk:87 -12.0 72.0
* coord clk:88 12.0 -72.0
* coord clk:89 0.0 -60.0
* coord clk:90 12.0 -48.0
* coord clk:91 0.0 -36.0
* coord clk:92 12.0 -24.0
* coord clk:93 0.0 -12.0
* coord clk:94 12.0 0.0
* coord clk:95 0.0 12.0
* coord clk:96 12.0 24.0
* coord clk:97 0.0 36.0
* coord clk:98 12.0 48.0
* coord clk:99 0.0 60.0
* coord clk:100 12.0 72.0
* coord clk:101 36.0 -72.0
* coord clk:102 24.0 -60.0
* coord clk:103 36.0 -48.0
* coord clk:104 24.0 -36.0
* coord clk:105 36.0 -24.0
* coord clk:106 24.0 -12.0
* coord clk:107 36.0 0.0
* coord clk:108 24.0 12.0
* coord clk:109 36.0 24.0
* coord clk:110 24.0 36.0
* coord clk:111 36.0 48.0
* coord clk:112 24.0 60.0
* coord clk:113 36.0 72.0
* coord clk:114 60.0 -72.0
* coord clk:115 48.0 -60.0
* coord clk:116 60.0 -48.0
* coord clk:117 48.0 -36.0
* coord clk:118 60.0 -24.0
* coord clk:119 48.0 -12.0
* coord clk:120 60.0 0.0
* coord clk:121 48.0 12.0
* coord clk:122 60.0 24.0
* coord clk:123 48.0 36.0
* coord clk:124 60.0 48.0
* coord clk:125 48.0 60.0
* coord clk:126 60.0 72.0
* coord clk:127 72.0 -60.0
* coord clk:128 72.0 -36.0
* coord clk:129 72.0 -12.0
* coord clk:130 72.0 12.0
* coord clk:131 72.0 36.0
* coord clk:132 72.0 60.0
* coord s0:CLK -36.0 -48.0
* coord clk:133 -42.0 -48.0
* coord s1:CLK 60.0 -48.0
* coord clk:134 54.0 -48.0
* coord s2:CLK -36.0 48.0
* coord clk:135 -42.0 48.0
* coord s3:CLK 60.0 48.0
* coord clk:136 54.0 48.0
.subckt clk drv__GCLK s0__CLK s1__CLK s2__CLK s3__CLK
R1 clk__1 clk__49 1109.5464
L1 clk__49 clk__8 3.4994280567963616e-11
R2 clk__1 clk__50 1109.5464
L2 clk__50 clk__2 3.4994280567963616e-11
R3 clk__2 clk__51 1109.5464
L3 clk__51 clk__9 3.4994280567963616e-11
R4 clk__2 clk__52 1109.5464
L4 clk__52 clk__3 3.4994280567963616e-11
R5 clk__3 clk__53 1109.5464
L5 clk__53 clk__10 3.4994280567963616e-11
R6 clk__3 clk__54 1109.5464
L6 clk__54 clk__4 3.4994280567963616e-11
R7 clk__4 clk__55 1109.5464
L7 clk__55 clk__11 3.4994280567963616e-11
R8 clk__4 clk__56 1109.5464
L8 clk__56 clk__5 3.4994280567963616e-11
R9 clk__5 clk__57 1109.5464
L9 clk__57 clk__12 3.4994280567963616e-11
R10 clk__5 clk__58 1109.5464
L10 clk__58 clk__6 3.4994280567963616e-11
R11 clk__6 clk__59 1109.5464
L11 clk__59 clk__13 3.4994280567963616e-11
R12 clk__6 clk__60 1109.5464
L12 clk__60 clk__7 3.4994280567963616e-11
R13 clk__7 clk__61 1109.5464
L13 clk__61 clk__14 3.4994280567963616e-11
R14 clk__8 clk__62 1109.5464
L14 clk__62 clk__15 3.4994280567963616e-11
R15 clk__8 clk__63 1109.5464
L15 clk__63 clk__9 3.4994280567963616e-11
R16 clk__9 clk__64 1109.5464
L16 clk__64 clk__16 3.4994280567963616e-11
R17 clk__9 clk__65 1109.5464
L17 clk__65 clk__10 3.4994280567963616e-11
R18 clk__10 clk__66 1109.5464
L18 clk__66 clk__17 3.4994280567963616e-11
R19 clk__10 clk__67 1109.5464
L19 clk__67 clk__11 3.4994280567963616e-11
R20 clk__11 clk__68 1109.5464
L20 clk__68 clk__18 3.4994280567963616e-11
R21 clk__11 clk__69 1109.5464
L21 clk__69 clk__12 3.4994280567963616e-11
R22 clk__12 clk__70 1109.5464
L22 clk__70 clk__19 3.4994280567963616e-11
R23 clk__12 clk__71 1109.5464
L23 clk__71 clk__13 3.4994280567963616e-11
R24 clk__13 clk__72 1109.5464
L24 clk__72 clk__20 3.4994280567963616e-11
R25 clk__13 clk__73 1109.5464
L25 clk__73 clk__14 3.4994280567963616e-11
R26 clk__14 clk__74 1109.5464
L26 clk__74 clk__21 3.4994280567963616e-11
R27 clk__15 clk__75 1109.5464
L27 clk__75 clk__22 3.4994280567963616e-11
R28 clk__15 clk__76 1109.5464
L28 clk__76 clk__16 3.4994280567963616e-11
R29 clk__16 clk__77 1109.5464
L29 clk__77 clk__23 3.4994280567963616e-11
R30 clk__16 clk__78 1109.5464
L30 clk__78 clk__17 3.4994280567963616e-11
R31 clk__17 clk__79 1109.5464
L31 clk__79 clk__24 3.4994280567963616e-11
R32 clk__17 clk__80 1109.5464
L32 clk__80 clk__18 3.4994280567963616e-11
R33 clk__18 clk__81 1109.5464
L33 clk__81 drv__GCLK 3.4994280567963616e-11
R34 clk__18 clk__82 1109.5464
L34 clk__82 clk__19 3.4994280567963616e-11
R35 clk__19 clk__83 1109.5464
L35 clk__83 clk__25 3.4994280567963616e-11
R36 clk__19 clk__84 1109.5464
L36 clk__84 clk__20 3.4994280567963616e-11
R37 clk__20 clk__85 1109.5464
L37 clk__85 clk__26 3.4994280567963616e-11
R38 clk__20 clk__86 1109.5464
L38 clk__86 clk__21 3.4994280567963616e-11
R39 clk__21 clk__87 1109.5464
L39 clk__87 clk__27 3.4994280567963616e-11
R40 clk__22 clk__88 1109.5464
L40 clk__88 clk__28 3.4994280567963616e-11
R41 clk__22 clk__89 1109.5464
L41 clk__89 clk__23 3.4994280567963616e-11
R42 clk__23 clk__90 1109.5464
L42 clk__90 clk__29 3.4994280567963616e-11
R43 clk__23 clk__91 1109.5464
L43 clk__91 clk__24 3.4994280567963616e-11
R44 clk__24 clk__92 1109.5464
L44 clk__92 clk__30 3.4994280567963616e-11
R45 clk__24 clk__93 1109.5464
L45 clk__93 drv__GCLK 3.4994280567963616e-11
R46 drv__GCLK clk__94 1109.5464
L46 clk__94 clk__31 3.4994280567963616e-11
R47 drv__GCLK clk__95 1109.5464
L47 clk__95 clk__25 3.4994280567963616e-11
R48 clk__25 clk__96 1109.5464
L48 clk__96 clk__32 3.4994280567963616e-11
R49 clk__25 clk__97 1109.5464
L49 clk__97 clk__26 3.4994280567963616e-11
R50 clk__26 clk__98 1109.5464
L50 clk__98 clk__33 3.4994280567963616e-11
R51 clk__26 clk__99 1109.5464
L51 clk__99 clk__27 3.4994280567963616e-11
R52 clk__27 clk__100 1109.5464
L52 clk__100 clk__34 3.4994280567963616e-11
R53 clk__28 clk__101 1109.5464
L53 clk__101 clk__35 3.4994280567963616e-11
R54 clk__28 clk__102 1109.5464
L54 clk__102 clk__29 3.4994280567963616e-11
R55 clk__29 clk__103 1109.5464
L55 clk__103 clk__36 3.4994280567963616e-11
R56 clk__29 clk__104 1109.5464
L56 clk__104 clk__30 3.4994280567963616e-11
R57 clk__30 clk__105 1109.5464
L57 clk__105 clk__37 3.4994280567963616e-11
R58 clk__30 clk__106 1109.5464
L58 clk__106 clk__31 3.4994280567963616e-11
R59 clk__31 clk__107 1109.5464
L59 clk__107 clk__38 3.4994280567963616e-11
R60 clk__31 clk__108 1109.5464
L60 clk__108 clk__32 3.4994280567963616e-11
R61 clk__32 clk__109 1109.5464
L61 clk__109 clk__39 3.4994280567963616e-11
R62 clk__32 clk__110 1109.5464
L62 clk__110 clk__33 3.4994280567963616e-11
R63 clk__33 clk__111 1109.5464
L63 clk__111 clk__40 3.4994280567963616e-11
R64 clk__33 clk__112 1109.5464
L64 clk__112 clk__34 3.4994280567963616e-11
R65 clk__34 clk__113 1109.5464
L65 clk__113 clk__41 3.4994280567963616e-11
R66 clk__35 clk__114 1109.5464
L66 clk__114 clk__42 3.4994280567963616e-11
R67 clk__35 clk__115 1109.5464
L67 clk__115 clk__36 3.4994280567963616e-11
R68 clk__36 clk__116 1109.5464
L68 clk__116 clk__43 3.4994280567963616e-11
R69 clk__36 clk__117 1109.5464
L69 clk__117 clk__37 3.4994280567963616e-11
R70 clk__37 clk__118 1109.5464
L70 clk__118 clk__44 3.4994280567963616e-11
R71 clk__37 clk__119 1109.5464
L71 clk__119 clk__38 3.4994280567963616e-11
R72 clk__38 clk__120 1109.5464
L72 clk__120 clk__45 3.4994280567963616e-11
R73 clk__38 clk__121 1109.5464
L73 clk__121 clk__39 3.4994280567963616e-11
R74 clk__39 clk__122 1109.5464
L74 clk__122 clk__46 3.4994280567963616e-11
R75 clk__39 clk__123 1109.5464
L75 clk__123 clk__40 3.4994280567963616e-11
R76 clk__40 clk__124 1109.5464
L76 clk__124 clk__47 3.4994280567963616e-11
R77 clk__40 clk__125 1109.5464
L77 clk__125 clk__41 3.4994280567963616e-11
R78 clk__41 clk__126 1109.5464
L78 clk__126 clk__48 3.4994280567963616e-11
R79 clk__42 clk__127 1109.5464
L79 clk__127 clk__43 3.4994280567963616e-11
R80 clk__43 clk__128 1109.5464
L80 clk__128 clk__44 3.4994280567963616e-11
R81 clk__44 clk__129 1109.5464
L81 clk__129 clk__45 3.4994280567963616e-11
R82 clk__45 clk__130 1109.5464
L82 clk__130 clk__46 3.4994280567963616e-11
R83 clk__46 clk__131 1109.5464
L83 clk__131 clk__47 3.4994280567963616e-11
R84 clk__47 clk__132 1109.5464
L84 clk__132 clk__48 3.4994280567963616e-11
R85 clk__9 clk__133 554.7732
L85 clk__133 s0__CLK 1.7497140283981808e-11
R86 clk__36 clk__134 554.7732
L86 clk__134 s1__CLK 1.7497140283981808e-11
R87 clk__13 clk__135 554.7732
L87 clk__135 s2__CLK 1.7497140283981808e-11
R88 clk__40 clk__136 554.7732
L88 clk__136 s3__CLK 1.7497140283981808e-11
C1 clk__1 0 4.4290080000000005e-15
C2 clk__8 0 6.643512000000001e-15
C3 clk__2 0 6.643512000000001e-15
C4 clk__9 0 9.965268000000002e-15
C5 clk__3 0 6.643512000000001e-15
C6 clk__10 0 8.858016000000001e-15
C7 clk__4 0 6.643512000000001e-15
C8 clk__11 0 8.858016000000001e-15
C9 clk__5 0 6.643512000000001e-15
C10 clk__12 0 8.858016000000001e-15
C11 clk__6 0 6.643512000000001e-15
C12 clk__13 0 9.965268000000002e-15
C13 clk__7 0 4.4290080000000005e-15
C14 clk__14 0 6.643512000000001e-15
C15 clk__15 0 6.643512000000001e-15
C16 clk__16 0 8.858016000000001e-15
C17 clk__17 0 8.858016000000001e-15
C18 clk__18 0 8.858016000000001e-15
C19 clk__19 0 8.858016000000001e-15
C20 clk__20 0 8.858016000000001e-15
C21 clk__21 0 6.643512000000001e-15
C22 clk__22 0 6.643512000000001e-15
C23 clk__23 0 8.858016000000001e-15
C24 clk__24 0 8.858016000000001e-15
C25 drv__GCLK 0 8.858016000000001e-15
C26 clk__25 0 8.858016000000001e-15
C27 clk__26 0 8.858016000000001e-15
C28 clk__27 0 6.643512000000001e-15
C29 clk__28 0 6.643512000000001e-15
C30 clk__29 0 8.858016000000001e-15
C31 clk__30 0 8.858016000000001e-15
C32 clk__31 0 8.858016000000001e-15
C33 clk__32 0 8.858016000000001e-15
C34 clk__33 0 8.858016000000001e-15
C35 clk__34 0 6.643512000000001e-15
C36 clk__35 0 6.643512000000001e-15
C37 clk__36 0 9.965268000000002e-15
C38 clk__37 0 8.858016000000001e-15
C39 clk__38 0 8.858016000000001e-15
C40 clk__39 0 8.858016000000001e-15
C41 clk__40 0 9.965268000000002e-15
C42 clk__41 0 6.643512000000001e-15
C43 clk__42 0 4.4290080000000005e-15
C44 clk__43 0 6.643512000000001e-15
C45 clk__44 0 6.643512000000001e-15
C46 clk__45 0 6.643512000000001e-15
C47 clk__46 0 6.643512000000001e-15
C48 clk__47 0 6.643512000000001e-15
C49 clk__48 0 4.4290080000000005e-15
C50 s0__CLK 0 1.1072520000000001e-15
C51 s1__CLK 0 1.1072520000000001e-15
C52 s2__CLK 0 1.1072520000000001e-15
C53 s3__CLK 0 1.1072520000000001e-15
.ends clk
