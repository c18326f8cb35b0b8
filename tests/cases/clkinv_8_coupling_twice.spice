* sky130_fd_sc_hd__clkinv_8 as make netlists wrote it at commit 51e0c38, with the coupling of each network counted twice

.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y
X0 Y.t3 A.t7 VGND.t3 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 VPWR.t2 A.t14 Y.t2 VPB.t5 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X2 Y.t8 A.t1 VGND.t2 VNB.t6 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X3 Y.t6 A.t3 VGND.t0 VNB.t4 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X4 Y.t2 A.t15 VPWR.t1 VPB.t4 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X5 VPWR.t0 A.t18 Y.t1 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.1375 pd=1.275 as=0.135 ps=1.27 w=1 l=0.15
X6 VPWR.t1 A.t16 Y.t5 VPB.t3 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X7 Y.t0 A.t5 VGND.t1 VNB.t2 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X8 Y.t9 A.t9 VPWR.t4 VPB.t10 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X9 VGND.t2 A.t2 Y.t6 VNB.t5 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X10 Y.t5 A.t17 VPWR.t0 VPB.t2 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.1375 ps=1.275 w=1 l=0.15
X11 VPWR.t6 A.t8 Y.t9 VPB.t11 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X12 VGND.t0 A.t4 Y.t0 VNB.t3 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X13 VPWR.t4 A.t10 Y.t7 VPB.t9 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X14 Y.t7 A.t11 VPWR.t3 VPB.t8 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X15 VGND.t1 A.t6 Y.t3 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X16 VPWR.t3 A.t12 Y.t4 VPB.t7 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X17 Y.t4 A.t13 VPWR.t2 VPB.t6 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X18 Y.t1 A.t19 VPWR.t5 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X19 VGND.t4 A.t0 Y.t8 VNB.t7 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
C0 VPWR Y 1.08213f
C1 A VGND 0.18315f
C2 A Y 1.25589f
C3 VPWR VPB 0.15921f
C4 A VPB 0.37183f
C5 Y VGND 0.56763f
C6 VPB VGND 0.01445f
C7 VPB Y 0.02868f
C8 A VPWR 0.27908f
C9 VPWR VGND 0.124f
R0 VGND VGND.t4 205.494
R1 VGND VGND.t2 200.127
R2 VGND VGND.t0 200.127
R3 VGND VGND.t1 200.127
R4 VGND VGND.t3 200.127
R25 Y.n5 Y.t1 317.498
R26 Y.n4 Y.t5 313.452
R27 Y.n0 Y.t9 313.452
R28 Y.n2 Y.t4 313.026
R29 Y.n3 Y.t2 312.618
R30 Y.n1 Y.t7 312.226
R31 Y.n9 Y.t8 207.569
R32 Y.n8 Y.t6 207.569
R33 Y.n7 Y.t0 207.569
R34 Y.n6 Y.t3 207.569
R35 Y.n6 Y.n5 172.8
R36 Y Y.n9 65.1299
R37 Y.n9 Y.n8 50.4476
R38 Y.n8 Y.n7 50.4476
R39 Y.n7 Y.n6 50.4476
R40 Y.n5 Y.n4 45.177
R41 Y.n4 Y.n3 45.177
R42 Y.n2 Y.n1 44.8005
R43 Y.n1 Y.n0 44.424
R44 Y.n3 Y.n2 44.0476
R45 Y Y.n0 17.1648
R48 VPWR VPWR.t6 323.221
R49 VPWR VPWR.t2 318.558
R50 VPWR VPWR.t4 318.038
R51 VPWR VPWR.t3 317.538
R52 VPWR VPWR.t0 317.058
R53 VPWR VPWR.t1 317.058
R54 VPWR VPWR.t5 317.057
R86 A.n5 A.t8 225.911
R87 A.n28 A.t19 205.375
R88 A.n5 A.t9 192.8
R89 A.n8 A.t10 192.8
R90 A.n2 A.t11 192.8
R91 A.n15 A.t12 192.8
R92 A.n20 A.t13 192.8
R93 A.n23 A.t14 192.8
R94 A.n39 A.t15 192.8
R95 A.n25 A.t16 192.8
R96 A.n33 A.t17 192.8
R97 A.n27 A.t18 192.8
R98 A A.n5 169.067
R99 A.n8 A 152
R100 A A.n10 152
R101 A.n13 A 152
R102 A A.n15 152
R103 A.n20 A 152
R104 A.n23 A.n0 152
R105 A A.n41 152
R106 A.n38 A 152
R107 A A.n25 152
R108 A.n33 A.n31 152
R109 A A.n27 152
R110 A A.n28 152
R111 A.n33 A.t7 117.287
R112 A.n25 A.t6 117.287
R113 A.n41 A.t5 117.287
R114 A.n23 A.t4 117.287
R115 A.n1 A.t3 117.287
R116 A.n13 A.t2 117.287
R117 A.n10 A.t1 117.287
R118 A.n8 A.t0 117.287
R119 A.n33 A.n27 28.5014
R120 A.n23 A.n20 24.3101
R121 A.n28 A.n27 22.6335
R122 A.n41 A.n23 21.3762
R123 A.n5 A.n8 20.957
R124 A.n10 A.n8 19.6996
R125 A.n25 A.n33 18.8614
R126 A.n15 A.n1 17.1848
R132 A.n39 A.n38 14.6701
R134 A.n10 A.n2 13.4127
R135 A.n13 A.n2 12.9935
R136 A.n15 A.n13 12.5744
R137 A A.n0 12.5495
R138 A.n31 A 11.5456
R139 A.n31 A 11.5456
R140 A.n20 A.n1 11.317
R141 A.n38 A.n25 11.317
R142 A A.n0 10.5417
R143 A.n41 A.n39 10.0596
R169 VPB.t1 VPB.t2 251.559
R170 VPB.t10 VPB.t11 248.599
R171 VPB.t9 VPB.t10 248.599
R172 VPB.t8 VPB.t9 248.599
R173 VPB.t7 VPB.t8 248.599
R174 VPB.t6 VPB.t7 248.599
R175 VPB.t5 VPB.t6 248.599
R176 VPB.t4 VPB.t5 248.599
R177 VPB.t3 VPB.t4 248.599
R178 VPB.t2 VPB.t3 248.599
R179 VPB.t0 VPB.t1 248.599
R180 VPB VPB.t0 189.409
R181 VNB VNB.t0 3602.59
R182 VNB.t6 VNB.t7 1224.6
R183 VNB.t5 VNB.t6 1224.6
R184 VNB.t4 VNB.t5 1224.6
R185 VNB.t3 VNB.t4 1224.6
R186 VNB.t2 VNB.t3 1224.6
R187 VNB.t1 VNB.t2 1224.6
R188 VNB.t0 VNB.t1 1224.6
C10 VGND VNB 0.77936f
C11 Y VNB 0.25032f
C12 VPWR VNB 0.59421f
C13 A VNB 0.95245f
C14 VPB VNB 1.27008f
C15 VPB.t11 VNB 0.11601f $ **FLOATING
C16 VPB.t10 VNB 0.03792f $ **FLOATING
C17 VPB.t9 VNB 0.03792f $ **FLOATING
C18 VPB.t8 VNB 0.03792f $ **FLOATING
C19 VPB.t7 VNB 0.03792f $ **FLOATING
C20 VPB.t6 VNB 0.03792f $ **FLOATING
C21 VPB.t5 VNB 0.03792f $ **FLOATING
C22 VPB.t4 VNB 0.03792f $ **FLOATING
C23 VPB.t3 VNB 0.03792f $ **FLOATING
C24 VPB.t2 VNB 0.03814f $ **FLOATING
C25 VPB.t1 VNB 0.03814f $ **FLOATING
C26 VPB.t0 VNB 0.0334f $ **FLOATING
C27 A.n0 VNB 0.01993f $ **FLOATING
C28 A.t14 VNB 0.03415f $ **FLOATING
C29 A.t4 VNB 0.01338f $ **FLOATING
C30 A.t13 VNB 0.03415f $ **FLOATING
C31 A.t3 VNB 0.01338f $ **FLOATING
C32 A.n1 VNB 0.04252f $ **FLOATING
C33 A.t12 VNB 0.03415f $ **FLOATING
C34 A.t2 VNB 0.01338f $ **FLOATING
C35 A.t11 VNB 0.03415f $ **FLOATING
C36 A.n2 VNB 0.04607f $ **FLOATING
C37 A.t10 VNB 0.03415f $ **FLOATING
C38 A.t0 VNB 0.01338f $ **FLOATING
C39 A.n8 VNB 0.04008f $ **FLOATING
C40 A.t8 VNB 0.0442f $ **FLOATING
C41 A.t9 VNB 0.03415f $ **FLOATING
C42 A.n5 VNB 0.04216f $ **FLOATING
C43 A.n5 VNB 0.10245f $ **FLOATING
C44 A VNB 0.04387f $ **FLOATING
C45 A.n8 VNB 0.0166f $ **FLOATING
C46 A.n8 VNB 0.04851f $ **FLOATING
C47 A.t1 VNB 0.01338f $ **FLOATING
C48 A.n10 VNB 0.02737f $ **FLOATING
C49 A.n10 VNB 0.0254f $ **FLOATING
C50 A VNB 0.01993f $ **FLOATING
C51 A VNB 0.01993f $ **FLOATING
C52 A.n13 VNB 0.02637f $ **FLOATING
C53 A.n13 VNB 0.03519f $ **FLOATING
C54 A.n15 VNB 0.03727f $ **FLOATING
C55 A.n15 VNB 0.02735f $ **FLOATING
C56 A VNB 0.01603f $ **FLOATING
C57 A VNB 0.01863f $ **FLOATING
C58 A.n20 VNB 0.01367f $ **FLOATING
C59 A.n20 VNB 0.04411f $ **FLOATING
C60 A.n23 VNB 0.04203f $ **FLOATING
C61 A.n23 VNB 0.01269f $ **FLOATING
C62 A.n23 VNB 0.04851f $ **FLOATING
C63 A.t5 VNB 0.01338f $ **FLOATING
C64 A.t15 VNB 0.03415f $ **FLOATING
C65 A.t6 VNB 0.01338f $ **FLOATING
C66 A.n25 VNB 0.03324f $ **FLOATING
C67 A.t16 VNB 0.03415f $ **FLOATING
C68 A.n25 VNB 0.03532f $ **FLOATING
C69 A.t7 VNB 0.01338f $ **FLOATING
C70 A.t17 VNB 0.03415f $ **FLOATING
C71 A.n27 VNB 0.04006f $ **FLOATING
C72 A.t18 VNB 0.03415f $ **FLOATING
C73 A.n27 VNB 0.04851f $ **FLOATING
C74 A.t19 VNB 0.03689f $ **FLOATING
C75 A.n28 VNB 0.08291f $ **FLOATING
C76 A VNB 0.01517f $ **FLOATING
C77 A VNB 0.0195f $ **FLOATING
C78 A.n31 VNB 0.01993f $ **FLOATING
C79 A.n33 VNB 0.03468f $ **FLOATING
C80 A.n33 VNB 0.02653f $ **FLOATING
C81 A.n33 VNB 0.04105f $ **FLOATING
C82 A.n25 VNB 0.03126f $ **FLOATING
C83 A VNB 0.0195f $ **FLOATING
C84 A VNB 0.01517f $ **FLOATING
C85 A.n38 VNB 0.03028f $ **FLOATING
C86 A.n39 VNB 0.04411f $ **FLOATING
C87 A.n41 VNB 0.02542f $ **FLOATING
C88 A.n41 VNB 0.0293f $ **FLOATING
C89 A VNB 0.01993f $ **FLOATING
C90 VPWR VNB 0.05038f $ **FLOATING
C91 VPWR.t5 VNB 0.06257f $ **FLOATING
C92 VPWR VNB 0.05038f $ **FLOATING
C93 VPWR.t0 VNB 0.06599f $ **FLOATING
C94 VPWR.t1 VNB 0.06485f $ **FLOATING
C95 VPWR VNB 0.06919f $ **FLOATING
C96 VPWR VNB 0.05038f $ **FLOATING
C97 VPWR.t2 VNB 0.06484f $ **FLOATING
C98 VPWR.t3 VNB 0.06485f $ **FLOATING
C99 VPWR VNB 0.05921f $ **FLOATING
C100 VPWR.t6 VNB 0.06394f $ **FLOATING
C101 VPWR VNB 0.13313f $ **FLOATING
C102 VPWR.t4 VNB 0.06484f $ **FLOATING
C103 VPWR VNB 0.06982f $ **FLOATING
C104 VPWR VNB 0.01154f $ **FLOATING
C105 VPWR VNB 0.20919f $ **FLOATING
C106 VPWR VNB 0.05038f $ **FLOATING
C107 VPWR VNB 0.00979f $ **FLOATING
C108 VPWR VNB 0.01047f $ **FLOATING
C109 VPWR VNB 0.05712f $ **FLOATING
C110 VPWR VNB 0.01144f $ **FLOATING
C111 VPWR VNB 0.05038f $ **FLOATING
C112 VPWR VNB 0.05038f $ **FLOATING
C113 VPWR VNB 0.05038f $ **FLOATING
C114 VPWR VNB 0.01125f $ **FLOATING
C115 VPWR VNB 0.06919f $ **FLOATING
C116 VPWR VNB 0.01125f $ **FLOATING
C117 VPWR VNB 0.05687f $ **FLOATING
C118 VPWR VNB 0.02957f $ **FLOATING
C119 Y.t9 VNB 0.14621f $ **FLOATING
C120 Y.n0 VNB 0.15551f $ **FLOATING
C121 Y.t8 VNB 0.06451f $ **FLOATING
C122 Y.t6 VNB 0.06451f $ **FLOATING
C123 Y.t0 VNB 0.06451f $ **FLOATING
C124 Y.t3 VNB 0.06451f $ **FLOATING
C125 Y.t1 VNB 0.14672f $ **FLOATING
C126 Y.t5 VNB 0.14621f $ **FLOATING
C127 Y.t2 VNB 0.14623f $ **FLOATING
C128 Y.t4 VNB 0.14622f $ **FLOATING
C129 Y.t7 VNB 0.14624f $ **FLOATING
C130 Y.n1 VNB 0.17476f $ **FLOATING
C131 Y.n2 VNB 0.16951f $ **FLOATING
C132 Y.n3 VNB 0.17226f $ **FLOATING
C133 Y.n4 VNB 0.16788f $ **FLOATING
C134 Y.n5 VNB 0.2527f $ **FLOATING
C135 Y.n6 VNB 0.189f $ **FLOATING
C136 Y.n7 VNB 0.11308f $ **FLOATING
C137 Y.n8 VNB 0.11308f $ **FLOATING
C138 Y.n9 VNB 0.12167f $ **FLOATING
C139 Y VNB 0.0619f $ **FLOATING
C140 VGND VNB 0.0468f $ **FLOATING
C141 VGND VNB 0.00772f $ **FLOATING
C142 VGND.t1 VNB 0.02157f $ **FLOATING
C143 VGND VNB 0.21375f $ **FLOATING
C144 VGND.t4 VNB 0.02182f $ **FLOATING
C145 VGND VNB 0.08794f $ **FLOATING
C146 VGND.t2 VNB 0.02157f $ **FLOATING
C147 VGND VNB 0.04229f $ **FLOATING
C148 VGND VNB 0.00772f $ **FLOATING
C149 VGND.t0 VNB 0.02157f $ **FLOATING
C150 VGND VNB 0.04168f $ **FLOATING
C151 VGND VNB 0.03784f $ **FLOATING
C152 VGND VNB 0.03784f $ **FLOATING
C153 VGND VNB 0.03784f $ **FLOATING
C154 VGND VNB 0.04168f $ **FLOATING
C155 VGND VNB 0.00772f $ **FLOATING
C156 VGND.t3 VNB 0.02049f $ **FLOATING
C157 VGND VNB 0.045f $ **FLOATING
C158 VGND VNB 0.06013f $ **FLOATING
.ends
