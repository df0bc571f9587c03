* Arbiter with the request device MPAR (X23) left out
.subckt arbiter A B Q VDD VSS
X0 VDD B xxbb_mid VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X1 gbn gan xb VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 held held_n VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=5.22 ps=46.44 w=1 l=0.15
X4 xa gbn gan VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 VDD gbn gan VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X6 VDD held_n Q VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X7 ra xxba_mid VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X8 VDD rb gbn VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X9 VDD rb rn VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X10 sn ga s1 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X11 gan gbn xa VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X12 VSS held lqb VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X13 sn ra VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X14 qd held VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X15 held sn VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X16 s2 rb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X17 VDD held held_n VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X18 r2 rb r1 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X19 gbn gan VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X20 VDD rn held_n VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X21 lq held_n VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X22 VSS held_n Q VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X24 VSS gbn gb VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X25 VSS xxbb_mid rb VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X26 xxba_mid A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X27 gan gbn VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=0.15
X29 VDD xxbb_mid rb VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X30 ra xxba_mid VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X31 xb gan gbn VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X32 ga gan gbn VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X33 xa ra VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=15.08 ps=119.08 w=2 l=0.15
X35 VDD ra rn VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X36 sn ga VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X37 gan gbn gb VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X38 lqb rn held_n VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X39 sn rb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X40 qd held VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X41 r1 gb rn VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X42 xxba_mid A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.3
X43 s1 ra s2 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X44 held sn lq VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X45 ga gan VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X46 VSS ra r2 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X47 VDD gan gbn VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X48 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=0.15
X49 VSS B xxbb_mid VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.3
X50 VSS rb xb VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X51 VDD gb rn VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Cw0 A VDD 2.1919e-16
Cw1 A VSS 6.4752e-16
Cw2 A ga 6.5e-18
Cw3 A ra 1.09e-18
Cw4 A xxba_mid 6.5639e-16
Cw5 B VDD 2.1932e-16
Cw6 B VSS 6.4726e-16
Cw7 B gb 6.5e-18
Cw8 B rb 1.09e-18
Cw9 B xxbb_mid 6.5638e-16
Cw10 Q VDD 6.3037e-16
Cw11 Q VSS 3.3434e-16
Cw12 Q gb 4.862e-17
Cw13 Q held_n 7.8202e-16
Cw14 Q lqb 1.1604e-16
Cw15 Q r2 2.135e-17
Cw16 Q ra 7.657e-17
Cw17 Q rb 1.1417e-16
Cw18 Q rn 6.3273e-16
Cw19 VDD VSS 1.27114e-14
Cw20 VDD ga 5.3513e-16
Cw21 VDD gan 2.65255e-15
Cw22 VDD gb 5.3512e-16
Cw23 VDD gbn 2.25017e-15
Cw24 VDD held 1.68455e-15
Cw25 VDD held_n 1.43709e-15
Cw26 VDD qd 6.4082e-16
Cw27 VDD r1 1.44e-18
Cw28 VDD r2 1.75e-18
Cw29 VDD ra 1.32794e-15
Cw30 VDD rb 1.28379e-15
Cw31 VDD rn 2.30909e-15
Cw32 VDD s1 1.44e-18
Cw33 VDD s2 1.73e-18
Cw34 VDD sn 2.27202e-15
Cw35 VDD xa 1.63e-18
Cw36 VDD xb 2.81e-18
Cw37 VDD xxba_mid 8.0243e-16
Cw38 VDD xxbb_mid 8.0238e-16
Cw39 VSS ga 8.8644e-16
Cw40 VSS gan 1.5294e-15
Cw41 VSS gb 9.102e-16
Cw42 VSS gbn 1.40584e-15
Cw43 VSS held 1.14679e-15
Cw44 VSS held_n 1.16522e-15
Cw45 VSS lq 5.1466e-16
Cw46 VSS lqb 5.1575e-16
Cw47 VSS qd 3.4224e-16
Cw48 VSS r1 3.4046e-16
Cw49 VSS r2 5.2818e-16
Cw50 VSS ra 1.81602e-15
Cw51 VSS rb 1.72741e-15
Cw52 VSS rn 5.6708e-16
Cw53 VSS s1 3.4029e-16
Cw54 VSS s2 5.1808e-16
Cw55 VSS sn 5.377e-16
Cw56 VSS xa 7.3292e-16
Cw57 VSS xb 9.9727e-16
Cw58 VSS xxba_mid 8.429e-16
Cw59 VSS xxbb_mid 8.4219e-16
Cw60 ga gan 6.0822e-16
Cw61 ga gbn 7.3068e-16
Cw62 ga held 1.5198e-16
Cw63 ga held_n 7.489e-17
Cw64 ga lq 2.0625e-16
Cw65 ga qd 4.025e-17
Cw66 ga ra 1.4998e-15
Cw67 ga rb 6.3487e-16
Cw68 ga s1 4.5312e-16
Cw69 ga s2 1.1266e-16
Cw70 ga sn 7.2743e-16
Cw71 ga xa 2.236e-17
Cw72 ga xxba_mid 7.554e-17
Cw73 gan gb 7.3198e-16
Cw74 gan gbn 4.41551e-15
Cw75 gan held 9.4455e-16
Cw76 gan held_n 5.7662e-16
Cw77 gan lq 7.472e-17
Cw78 gan ra 1.41683e-15
Cw79 gan rb 7.5457e-16
Cw80 gan xa 8.792e-16
Cw81 gan xb 6.7465e-16
Cw82 gb gbn 6.668e-16
Cw83 gb held 8.968e-17
Cw84 gb held_n 2.7516e-16
Cw85 gb lqb 2.0625e-16
Cw86 gb r1 4.5312e-16
Cw87 gb r2 1.3879e-16
Cw88 gb ra 1.7408e-16
Cw89 gb rb 1.50003e-15
Cw90 gb rn 7.7683e-16
Cw91 gb xb 2.236e-17
Cw92 gb xxbb_mid 7.554e-17
Cw93 gbn held 8.1036e-16
Cw94 gbn held_n 7.6871e-16
Cw95 gbn lqb 7.472e-17
Cw96 gbn qd 3.76e-18
Cw97 gbn ra 5.5705e-16
Cw98 gbn rb 1.31465e-15
Cw99 gbn rn 5.47e-18
Cw100 gbn xa 7.8334e-16
Cw101 gbn xb 8.9489e-16
Cw102 held held_n 3.17694e-15
Cw103 held lq 3.9121e-16
Cw104 held lqb 2.0922e-16
Cw105 held qd 8.3716e-16
Cw106 held ra 4.1827e-16
Cw107 held rb 6.3088e-16
Cw108 held rn 5.955e-17
Cw109 held s2 2.1847e-16
Cw110 held sn 1.13428e-15
Cw111 held_n lq 2.0922e-16
Cw112 held_n lqb 3.9114e-16
Cw113 held_n r2 2.41e-16
Cw114 held_n ra 1.49602e-15
Cw115 held_n rb 3.8384e-16
Cw116 held_n rn 9.3369e-16
Cw117 held_n sn 6.775e-17
Cw118 lq qd 1.1604e-16
Cw119 lq rb 3.72e-18
Cw120 lq s1 4.13e-18
Cw121 lq sn 2.226e-16
Cw122 lq xa 5.93e-18
Cw123 lqb r1 4.13e-18
Cw124 lqb rn 2.226e-16
Cw125 lqb xb 5.93e-18
Cw126 qd ra 5.44e-17
Cw127 qd rb 2.742e-17
Cw128 qd s2 2.135e-17
Cw129 qd sn 6.2554e-16
Cw130 r1 r2 3.5269e-16
Cw131 r1 ra 8.081e-17
Cw132 r1 rb 2.7717e-16
Cw133 r1 rn 3.4452e-16
Cw134 r1 xxbb_mid 9.64e-18
Cw135 r2 ra 5.1035e-16
Cw136 r2 rb 3.9373e-16
Cw137 r2 rn 1.9732e-16
Cw138 ra rb 5.8353e-16
Cw139 ra rn 8.7567e-16
Cw140 ra s1 2.7717e-16
Cw141 ra s2 3.3426e-16
Cw142 ra sn 1.69295e-15
Cw143 ra xa 1.6864e-16
Cw144 ra xb 6.82e-18
Cw145 ra xxba_mid 8.0533e-16
Cw146 rb rn 1.38707e-15
Cw147 rb s1 8.079e-17
Cw148 rb s2 5.3379e-16
Cw149 rb sn 8.4085e-16
Cw150 rb xa 7.704e-17
Cw151 rb xb 6.8356e-16
Cw152 rb xxbb_mid 8.0529e-16
Cw153 rn xxbb_mid 9.49e-18
Cw154 s1 s2 3.5269e-16
Cw155 s1 sn 3.4477e-16
Cw156 s1 xxba_mid 9.64e-18
Cw157 s2 sn 3.4294e-16
Cw158 sn xxba_mid 9.23e-18
Cw159 xa xb 3.6e-16
.ends arbiter
