* wirereduce.spice: net clk written by wirereduce (wirereduce.spice.write_spice)
* node names: INSTANCE:PIN and NET:N with ':' written as '__'; ground is 0
* driver drv:GCLK ICGx2_ASAP7_75t_SL
* sink s0:CLK s0 DFFHQNx1_ASAP7_75t_R CLK
* sink s1:CLK s1 DHLx1_ASAP7_75t_L CLK
* sink s2:CLK s2 DLLx1_ASAP7_75t_R CLK
* sink s3:CLK s3 SDFHx1_ASAP7_75t_R CLK
* coord drv:GCLK 0.0 0.0
* coord clk:1 -25.0 0.0
* coord clk:2 25.0 0.0
* coord clk:3 -6.25 0.0
* coord clk:4 -12.5 0.0
* coord clk:5 -18.75 0.0
* coord clk:6 6.25 0.0
* coord clk:7 12.5 0.0
* coord clk:8 18.75 0.0
* coord s0:CLK -25.0 -25.0
* coord clk:9 -25.0 -6.25
* coord clk:10 -25.0 -12.5
* coord clk:11 -25.0 -18.75
* coord s1:CLK -25.0 25.0
* coord clk:12 -25.0 6.25
* coord clk:13 -25.0 12.5
* coord clk:14 -25.0 18.75
* coord s2:CLK 25.0 -25.0
* coord clk:15 25.0 -6.25
* coord clk:16 25.0 -12.5
* coord clk:17 25.0 -18.75
* coord s3:CLK 25.0 25.0
* coord clk:18 25.0 6.25
* coord clk:19 25.0 12.5
* coord clk:20 25.0 18.75
.subckt clk drv__GCLK s0__CLK s1__CLK s2__CLK s3__CLK
R1 drv__GCLK clk__3 321.231875
R2 clk__3 clk__4 321.231875
R3 clk__4 clk__5 321.231875
R4 clk__5 clk__1 321.231875
R5 drv__GCLK clk__6 321.231875
R6 clk__6 clk__7 321.231875
R7 clk__7 clk__8 321.231875
R8 clk__8 clk__2 321.231875
R9 clk__1 clk__9 321.231875
R10 clk__9 clk__10 321.231875
R11 clk__10 clk__11 321.231875
R12 clk__11 s0__CLK 321.231875
R13 clk__1 clk__12 321.231875
R14 clk__12 clk__13 321.231875
R15 clk__13 clk__14 321.231875
R16 clk__14 s1__CLK 321.231875
R17 clk__2 clk__15 321.231875
R18 clk__15 clk__16 321.231875
R19 clk__16 clk__17 321.231875
R20 clk__17 s2__CLK 321.231875
R21 clk__2 clk__18 321.231875
R22 clk__18 clk__19 321.231875
R23 clk__19 clk__20 321.231875
R24 clk__20 s3__CLK 321.231875
C1 drv__GCLK 0 9.0343125e-16
C2 clk__3 0 9.0343125e-16
C3 clk__4 0 9.0343125e-16
C4 clk__5 0 9.0343125e-16
C5 clk__1 0 1.355146875e-15
C6 clk__6 0 9.0343125e-16
C7 clk__7 0 9.0343125e-16
C8 clk__8 0 9.0343125e-16
C9 clk__2 0 1.355146875e-15
C10 clk__9 0 9.0343125e-16
C11 clk__10 0 9.0343125e-16
C12 clk__11 0 9.0343125e-16
C13 s0__CLK 0 4.51715625e-16
C14 clk__12 0 9.0343125e-16
C15 clk__13 0 9.0343125e-16
C16 clk__14 0 9.0343125e-16
C17 s1__CLK 0 4.51715625e-16
C18 clk__15 0 9.0343125e-16
C19 clk__16 0 9.0343125e-16
C20 clk__17 0 9.0343125e-16
C21 s2__CLK 0 4.51715625e-16
C22 clk__18 0 9.0343125e-16
C23 clk__19 0 9.0343125e-16
C24 clk__20 0 9.0343125e-16
C25 s3__CLK 0 4.51715625e-16
.ends clk
