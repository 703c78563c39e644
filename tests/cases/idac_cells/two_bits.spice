* idac_n5 as an rc extraction with an on switch of bit 2 on bit 1's cell net, written for tests/idac_cells.test
.subckt idac_n5 G OUT OUTB B0 B1 B2 B3 B4 BN0 BN1 BN2 BN3 BN4 S VSS
X0 G__label0xt1 G__label0xt2 S__label13xt3 VSS__label14xt4 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X31 c4__a_2731_836t125 G__label0xt126 S__label13xt127 VSS__label14xt128 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X30 c4__a_2731_836t121 G__label0xt122 S__label13xt123 VSS__label14xt124 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X12 c2__a_1531_836t49 G__label0xt50 S__label13xt51 VSS__label14xt52 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X26 c4__a_2731_836t105 G__label0xt106 S__label13xt107 VSS__label14xt108 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X18 c3__a_2131_836t73 G__label0xt74 S__label13xt75 VSS__label14xt76 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X36 c4__a_2731_836t145 G__label0xt146 S__label13xt147 VSS__label14xt148 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X35 c4__a_2731_836t141 G__label0xt142 S__label13xt143 VSS__label14xt144 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X22 c3__a_2131_836t89 G__label0xt90 S__label13xt91 VSS__label14xt92 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X2 OUT__label1xt9 B0__label3xt10 c0__a_331_836t11 VSS__label14xt12 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X19 c3__a_2131_836t77 G__label0xt78 S__label13xt79 VSS__label14xt80 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X20 c3__a_2131_836t81 G__label0xt82 S__label13xt83 VSS__label14xt84 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X39 c4__a_2731_836t157 G__label0xt158 S__label13xt159 VSS__label14xt160 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X23 OUT__label1xt93 B3__label6xt94 c3__a_2131_836t95 VSS__label14xt96 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X8 OUTB__label2xt33 BN1__label9xt34 c1__a_931_836t35 VSS__label14xt36 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X43 VSS__label14xt173 VSS__label14xt174 VSS__label14xt175 VSS__label14xt176 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X42 OUTB__label2xt169 BN4__label12xt170 c4__a_2731_836t171 VSS__label14xt172 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X34 c4__a_2731_836t137 G__label0xt138 S__label13xt139 VSS__label14xt140 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X16 c3__a_2131_836t65 G__label0xt66 S__label13xt67 VSS__label14xt68 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X14 OUTB__label2xt57 BN2__label10xt58 c2__a_1531_836t59 VSS__label14xt60 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X15 c3__a_2131_836t61 G__label0xt62 S__label13xt63 VSS__label14xt64 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X37 c4__a_2731_836t149 G__label0xt150 S__label13xt151 VSS__label14xt152 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X29 c4__a_2731_836t117 G__label0xt118 S__label13xt119 VSS__label14xt120 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X5 c1__a_931_836t21 G__label0xt22 S__label13xt23 VSS__label14xt24 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X13 OUT__label1xt53 B2__label5xt54 c2__a_1531_836t55 VSS__label14xt56 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X6 OUT__label1xt25 B1__label4xt26 c1__a_931_836t27 VSS__label14xt28 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X9 c2__a_1531_836t37 G__label0xt38 S__label13xt39 VSS__label14xt40 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X33 c4__a_2731_836t133 G__label0xt134 S__label13xt135 VSS__label14xt136 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X1 c0__a_331_836t5 G__label0xt6 S__label13xt7 VSS__label14xt8 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X25 c4__a_2731_836t101 G__label0xt102 S__label13xt103 VSS__label14xt104 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X10 c2__a_1531_836t41 G__label0xt42 S__label13xt43 VSS__label14xt44 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X3 OUTB__label2xt13 BN0__label8xt14 c0__a_331_836t15 VSS__label14xt16 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X11 c2__a_1531_836t45 G__label0xt46 S__label13xt47 VSS__label14xt48 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X17 c3__a_2131_836t69 G__label0xt70 S__label13xt71 VSS__label14xt72 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X41 OUT__label1xt165 B4__label7xt166 c4__a_2731_836t167 VSS__label14xt168 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X27 c4__a_2731_836t109 G__label0xt110 S__label13xt111 VSS__label14xt112 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X32 c4__a_2731_836t129 G__label0xt130 S__label13xt131 VSS__label14xt132 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X4 c1__a_931_836t17 G__label0xt18 S__label13xt19 VSS__label14xt20 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X21 c3__a_2131_836t85 G__label0xt86 S__label13xt87 VSS__label14xt88 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X24 OUTB__label2xt97 BN3__label11xt98 c3__a_2131_836t99 VSS__label14xt100 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X7 OUT__label1xt29 B2__label5xt30 c1__a_931_836t31 VSS__label14xt32 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X40 c4__a_2731_836t161 G__label0xt162 S__label13xt163 VSS__label14xt164 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X28 c4__a_2731_836t113 G__label0xt114 S__label13xt115 VSS__label14xt116 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X38 c4__a_2731_836t153 G__label0xt154 S__label13xt155 VSS__label14xt156 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
Rw0 G G__label0xt1 57.0805
Rw1 G G__label0xt2 3.41302
Rw2 G G__label0xt6 57.0805
Rw3 G G__label0xt18 3.41302
Rw4 G G__label0xt22 3.41302
Rw5 G G__label0xt38 3.41302
Rw6 G G__label0xt42 0.333906
Rw7 G G__label0xt46 3.41302
Rw8 G G__label0xt50 57.0805
Rw9 G G__label0xt62 3.41302
Rw10 G G__label0xt66 0.333906
Rw11 G G__label0xt70 3.41302
Rw12 G G__label0xt74 0.333906
Rw13 G G__label0xt78 3.41302
Rw14 G G__label0xt82 0.333906
Rw15 G G__label0xt86 57.0805
Rw16 G G__label0xt90 57.0805
Rw17 G G__label0xt102 0.333906
Rw18 G G__label0xt106 3.41302
Rw19 G G__label0xt110 3.41302
Rw20 G G__label0xt114 3.41302
Rw21 G G__label0xt118 3.41302
Rw22 G G__label0xt122 0.333906
Rw23 G G__label0xt126 0.333906
Rw24 G G__label0xt130 3.41302
Rw25 G G__label0xt134 57.0805
Rw26 G G__label0xt138 0.333906
Rw27 G G__label0xt142 0.333906
Rw28 G G__label0xt146 57.0805
Rw29 G G__label0xt150 0.333906
Rw30 G G__label0xt154 3.41302
Rw31 G G__label0xt158 0.333906
Rw32 G G__label0xt162 57.0805
Rw33 S S__label13xt3 3.41302
Rw34 S S__label13xt7 0.333906
Rw35 S S__label13xt19 57.0805
Rw36 S S__label13xt23 3.41302
Rw37 S S__label13xt39 57.0805
Rw38 S S__label13xt43 3.41302
Rw39 S S__label13xt47 0.333906
Rw40 S S__label13xt51 57.0805
Rw41 S S__label13xt63 57.0805
Rw42 S S__label13xt67 3.41302
Rw43 S S__label13xt71 0.333906
Rw44 S S__label13xt75 3.41302
Rw45 S S__label13xt79 0.333906
Rw46 S S__label13xt83 3.41302
Rw47 S S__label13xt87 0.333906
Rw48 S S__label13xt91 57.0805
Rw49 S S__label13xt103 0.333906
Rw50 S S__label13xt107 57.0805
Rw51 S S__label13xt111 0.333906
Rw52 S S__label13xt115 57.0805
Rw53 S S__label13xt119 57.0805
Rw54 S S__label13xt123 57.0805
Rw55 S S__label13xt127 57.0805
Rw56 S S__label13xt131 0.333906
Rw57 S S__label13xt135 0.333906
Rw58 S S__label13xt139 0.333906
Rw59 S S__label13xt143 3.41302
Rw60 S S__label13xt147 0.333906
Rw61 S S__label13xt151 3.41302
Rw62 S S__label13xt155 57.0805
Rw63 S S__label13xt159 3.41302
Rw64 S S__label13xt163 3.41302
Rw65 VSS VSS__label14xt4 0.333906
Rw66 VSS VSS__label14xt8 3.41302
Rw67 VSS VSS__label14xt12 0.333906
Rw68 VSS VSS__label14xt16 57.0805
Rw69 VSS VSS__label14xt20 3.41302
Rw70 VSS VSS__label14xt24 0.333906
Rw71 VSS VSS__label14xt28 0.333906
Rw72 VSS VSS__label14xt32 0.333906
Rw73 VSS VSS__label14xt36 3.41302
Rw74 VSS VSS__label14xt40 3.41302
Rw75 VSS VSS__label14xt44 57.0805
Rw76 VSS VSS__label14xt48 0.333906
Rw77 VSS VSS__label14xt52 57.0805
Rw78 VSS VSS__label14xt56 3.41302
Rw79 VSS VSS__label14xt60 3.41302
Rw80 VSS VSS__label14xt64 57.0805
Rw81 VSS VSS__label14xt68 3.41302
Rw82 VSS VSS__label14xt72 57.0805
Rw83 VSS VSS__label14xt76 57.0805
Rw84 VSS VSS__label14xt80 0.333906
Rw85 VSS VSS__label14xt84 0.333906
Rw86 VSS VSS__label14xt88 0.333906
Rw87 VSS VSS__label14xt92 3.41302
Rw88 VSS VSS__label14xt96 57.0805
Rw89 VSS VSS__label14xt100 3.41302
Rw90 VSS VSS__label14xt104 57.0805
Rw91 VSS VSS__label14xt108 57.0805
Rw92 VSS VSS__label14xt112 3.41302
Rw93 VSS VSS__label14xt116 3.41302
Rw94 VSS VSS__label14xt120 3.41302
Rw95 VSS VSS__label14xt124 57.0805
Rw96 VSS VSS__label14xt128 3.41302
Rw97 VSS VSS__label14xt132 3.41302
Rw98 VSS VSS__label14xt136 3.41302
Rw99 VSS VSS__label14xt140 0.333906
Rw100 VSS VSS__label14xt144 57.0805
Rw101 VSS VSS__label14xt148 3.41302
Rw102 VSS VSS__label14xt152 57.0805
Rw103 VSS VSS__label14xt156 57.0805
Rw104 VSS VSS__label14xt160 3.41302
Rw105 VSS VSS__label14xt164 57.0805
Rw106 VSS VSS__label14xt168 57.0805
Rw107 VSS VSS__label14xt172 3.41302
Rw108 VSS VSS__label14xt173 57.0805
Rw109 VSS VSS__label14xt174 0.333906
Rw110 VSS VSS__label14xt175 0.333906
Rw111 VSS VSS__label14xt176 57.0805
Rw112 c0__a_331_836t5 c0__a_331_836t11 57.0805
Rw113 c0__a_331_836t5 c0__a_331_836t15 0.333906
Rw114 OUT OUT__label1xt9 57.0805
Rw115 OUT OUT__label1xt25 3.41302
Rw116 OUT OUT__label1xt29 3.41302
Rw117 OUT OUT__label1xt53 57.0805
Rw118 OUT OUT__label1xt93 57.0805
Rw119 OUT OUT__label1xt165 0.333906
Rw120 B0 B0__label3xt10 3.41302
Rw121 OUTB OUTB__label2xt13 57.0805
Rw122 OUTB OUTB__label2xt33 0.333906
Rw123 OUTB OUTB__label2xt57 0.333906
Rw124 OUTB OUTB__label2xt97 0.333906
Rw125 OUTB OUTB__label2xt169 0.333906
Rw126 BN0 BN0__label8xt14 0.333906
Rw127 c1__a_931_836t17 c1__a_931_836t21 57.0805
Rw128 c1__a_931_836t17 c1__a_931_836t27 0.333906
Rw129 c1__a_931_836t17 c1__a_931_836t31 3.41302
Rw130 c1__a_931_836t17 c1__a_931_836t35 0.333906
Rw131 B1 B1__label4xt26 0.333906
Rw132 B2 B2__label5xt30 0.333906
Rw133 B2 B2__label5xt54 3.41302
Rw134 BN1 BN1__label9xt34 0.333906
Rw135 c2__a_1531_836t37 c2__a_1531_836t41 57.0805
Rw136 c2__a_1531_836t37 c2__a_1531_836t45 57.0805
Rw137 c2__a_1531_836t37 c2__a_1531_836t49 3.41302
Rw138 c2__a_1531_836t37 c2__a_1531_836t55 0.333906
Rw139 c2__a_1531_836t37 c2__a_1531_836t59 3.41302
Rw140 BN2 BN2__label10xt58 0.333906
Rw141 c3__a_2131_836t61 c3__a_2131_836t65 0.333906
Rw142 c3__a_2131_836t61 c3__a_2131_836t69 0.333906
Rw143 c3__a_2131_836t61 c3__a_2131_836t73 3.41302
Rw144 c3__a_2131_836t61 c3__a_2131_836t77 3.41302
Rw145 c3__a_2131_836t61 c3__a_2131_836t81 57.0805
Rw146 c3__a_2131_836t61 c3__a_2131_836t85 0.333906
Rw147 c3__a_2131_836t61 c3__a_2131_836t89 0.333906
Rw148 c3__a_2131_836t61 c3__a_2131_836t95 3.41302
Rw149 c3__a_2131_836t61 c3__a_2131_836t99 3.41302
Rw150 B3 B3__label6xt94 0.333906
Rw151 BN3 BN3__label11xt98 0.333906
Rw152 c4__a_2731_836t101 c4__a_2731_836t105 3.41302
Rw153 c4__a_2731_836t101 c4__a_2731_836t109 57.0805
Rw154 c4__a_2731_836t101 c4__a_2731_836t113 57.0805
Rw155 c4__a_2731_836t101 c4__a_2731_836t117 57.0805
Rw156 c4__a_2731_836t101 c4__a_2731_836t121 57.0805
Rw157 c4__a_2731_836t101 c4__a_2731_836t125 57.0805
Rw158 c4__a_2731_836t101 c4__a_2731_836t129 3.41302
Rw159 c4__a_2731_836t101 c4__a_2731_836t133 3.41302
Rw160 c4__a_2731_836t101 c4__a_2731_836t137 0.333906
Rw161 c4__a_2731_836t101 c4__a_2731_836t141 0.333906
Rw162 c4__a_2731_836t101 c4__a_2731_836t145 57.0805
Rw163 c4__a_2731_836t101 c4__a_2731_836t149 3.41302
Rw164 c4__a_2731_836t101 c4__a_2731_836t153 3.41302
Rw165 c4__a_2731_836t101 c4__a_2731_836t157 3.41302
Rw166 c4__a_2731_836t101 c4__a_2731_836t161 3.41302
Rw167 c4__a_2731_836t101 c4__a_2731_836t167 3.41302
Rw168 c4__a_2731_836t101 c4__a_2731_836t171 3.41302
Rw169 B4 B4__label7xt166 3.41302
Rw170 BN4 BN4__label12xt170 0.333906
.ends
