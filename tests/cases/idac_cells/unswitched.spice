* idac_n5 as an rc extraction without the on switch of bit 2, written for tests/idac_cells.test
.subckt idac_n5 G OUT OUTB B0 B1 B2 B3 B4 BN0 BN1 BN2 BN3 BN4 S VSS
X4 c1__a_931_836t17 G__label0xt18 S__label13xt19 VSS__label14xt20 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X26 c4__a_2731_836t105 G__label0xt106 S__label13xt107 VSS__label14xt108 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X2 OUT__label1xt9 B0__label3xt10 c0__a_331_836t11 VSS__label14xt12 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X38 c4__a_2731_836t153 G__label0xt154 S__label13xt155 VSS__label14xt156 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X40 OUTB__label2xt161 BN4__label12xt162 c4__a_2731_836t163 VSS__label14xt164 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X3 OUTB__label2xt13 BN0__label8xt14 c0__a_331_836t15 VSS__label14xt16 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X39 OUT__label1xt157 B4__label7xt158 c4__a_2731_836t159 VSS__label14xt160 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X21 OUT__label1xt85 B3__label6xt86 c3__a_2131_836t87 VSS__label14xt88 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X37 c4__a_2731_836t149 G__label0xt150 S__label13xt151 VSS__label14xt152 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X5 c1__a_931_836t21 G__label0xt22 S__label13xt23 VSS__label14xt24 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X10 c2__a_1531_836t41 G__label0xt42 S__label13xt43 VSS__label14xt44 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X1 c0__a_331_836t5 G__label0xt6 S__label13xt7 VSS__label14xt8 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X20 c3__a_2131_836t81 G__label0xt82 S__label13xt83 VSS__label14xt84 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X25 c4__a_2731_836t101 G__label0xt102 S__label13xt103 VSS__label14xt104 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X19 c3__a_2131_836t77 G__label0xt78 S__label13xt79 VSS__label14xt80 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X17 c3__a_2131_836t69 G__label0xt70 S__label13xt71 VSS__label14xt72 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X7 OUTB__label2xt29 BN1__label9xt30 c1__a_931_836t31 VSS__label14xt32 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X36 c4__a_2731_836t145 G__label0xt146 S__label13xt147 VSS__label14xt148 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X0 G__label0xt1 G__label0xt2 S__label13xt3 VSS__label14xt4 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X35 c4__a_2731_836t141 G__label0xt142 S__label13xt143 VSS__label14xt144 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X27 c4__a_2731_836t109 G__label0xt110 S__label13xt111 VSS__label14xt112 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X6 OUT__label1xt25 B1__label4xt26 c1__a_931_836t27 VSS__label14xt28 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X33 c4__a_2731_836t133 G__label0xt134 S__label13xt135 VSS__label14xt136 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X15 c3__a_2131_836t61 G__label0xt62 S__label13xt63 VSS__label14xt64 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X8 c2__a_1531_836t33 G__label0xt34 S__label13xt35 VSS__label14xt36 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X24 c4__a_2731_836t97 G__label0xt98 S__label13xt99 VSS__label14xt100 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X11 c2__a_1531_836t45 G__label0xt46 S__label13xt47 VSS__label14xt48 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X22 OUTB__label2xt89 BN3__label11xt90 c3__a_2131_836t91 VSS__label14xt92 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X34 c4__a_2731_836t137 G__label0xt138 S__label13xt139 VSS__label14xt140 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X28 c4__a_2731_836t113 G__label0xt114 S__label13xt115 VSS__label14xt116 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X32 c4__a_2731_836t129 G__label0xt130 S__label13xt131 VSS__label14xt132 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X16 c3__a_2131_836t65 G__label0xt66 S__label13xt67 VSS__label14xt68 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X41 VSS__label14xt165 VSS__label14xt166 VSS__label14xt167 VSS__label14xt168 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X30 c4__a_2731_836t121 G__label0xt122 S__label13xt123 VSS__label14xt124 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X12 OUTB__label2xt49 BN2__label10xt50 c2__a_1531_836t51 VSS__label14xt52 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X18 c3__a_2131_836t73 G__label0xt74 S__label13xt75 VSS__label14xt76 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X29 c4__a_2731_836t117 G__label0xt118 S__label13xt119 VSS__label14xt120 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X14 c3__a_2131_836t57 G__label0xt58 S__label13xt59 VSS__label14xt60 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X23 c4__a_2731_836t93 G__label0xt94 S__label13xt95 VSS__label14xt96 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X31 c4__a_2731_836t125 G__label0xt126 S__label13xt127 VSS__label14xt128 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X13 c3__a_2131_836t53 G__label0xt54 S__label13xt55 VSS__label14xt56 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X9 c2__a_1531_836t37 G__label0xt38 S__label13xt39 VSS__label14xt40 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
Rw0 G G__label0xt1 3.41302
Rw1 G G__label0xt2 3.41302
Rw2 G G__label0xt6 57.0805
Rw3 G G__label0xt18 0.333906
Rw4 G G__label0xt22 57.0805
Rw5 G G__label0xt34 3.41302
Rw6 G G__label0xt38 3.41302
Rw7 G G__label0xt42 57.0805
Rw8 G G__label0xt46 3.41302
Rw9 G G__label0xt54 57.0805
Rw10 G G__label0xt58 0.333906
Rw11 G G__label0xt62 57.0805
Rw12 G G__label0xt66 57.0805
Rw13 G G__label0xt70 0.333906
Rw14 G G__label0xt74 0.333906
Rw15 G G__label0xt78 0.333906
Rw16 G G__label0xt82 57.0805
Rw17 G G__label0xt94 57.0805
Rw18 G G__label0xt98 3.41302
Rw19 G G__label0xt102 3.41302
Rw20 G G__label0xt106 3.41302
Rw21 G G__label0xt110 3.41302
Rw22 G G__label0xt114 3.41302
Rw23 G G__label0xt118 57.0805
Rw24 G G__label0xt122 3.41302
Rw25 G G__label0xt126 57.0805
Rw26 G G__label0xt130 3.41302
Rw27 G G__label0xt134 57.0805
Rw28 G G__label0xt138 3.41302
Rw29 G G__label0xt142 57.0805
Rw30 G G__label0xt146 57.0805
Rw31 G G__label0xt150 57.0805
Rw32 G G__label0xt154 0.333906
Rw33 S S__label13xt3 3.41302
Rw34 S S__label13xt7 0.333906
Rw35 S S__label13xt19 0.333906
Rw36 S S__label13xt23 3.41302
Rw37 S S__label13xt35 0.333906
Rw38 S S__label13xt39 57.0805
Rw39 S S__label13xt43 0.333906
Rw40 S S__label13xt47 3.41302
Rw41 S S__label13xt55 0.333906
Rw42 S S__label13xt59 3.41302
Rw43 S S__label13xt63 57.0805
Rw44 S S__label13xt67 3.41302
Rw45 S S__label13xt71 0.333906
Rw46 S S__label13xt75 3.41302
Rw47 S S__label13xt79 3.41302
Rw48 S S__label13xt83 3.41302
Rw49 S S__label13xt95 0.333906
Rw50 S S__label13xt99 57.0805
Rw51 S S__label13xt103 0.333906
Rw52 S S__label13xt107 3.41302
Rw53 S S__label13xt111 0.333906
Rw54 S S__label13xt115 3.41302
Rw55 S S__label13xt119 0.333906
Rw56 S S__label13xt123 57.0805
Rw57 S S__label13xt127 3.41302
Rw58 S S__label13xt131 3.41302
Rw59 S S__label13xt135 0.333906
Rw60 S S__label13xt139 0.333906
Rw61 S S__label13xt143 0.333906
Rw62 S S__label13xt147 3.41302
Rw63 S S__label13xt151 3.41302
Rw64 S S__label13xt155 3.41302
Rw65 VSS VSS__label14xt4 3.41302
Rw66 VSS VSS__label14xt8 57.0805
Rw67 VSS VSS__label14xt12 0.333906
Rw68 VSS VSS__label14xt16 57.0805
Rw69 VSS VSS__label14xt20 0.333906
Rw70 VSS VSS__label14xt24 0.333906
Rw71 VSS VSS__label14xt28 57.0805
Rw72 VSS VSS__label14xt32 57.0805
Rw73 VSS VSS__label14xt36 57.0805
Rw74 VSS VSS__label14xt40 57.0805
Rw75 VSS VSS__label14xt44 57.0805
Rw76 VSS VSS__label14xt48 0.333906
Rw77 VSS VSS__label14xt52 0.333906
Rw78 VSS VSS__label14xt56 57.0805
Rw79 VSS VSS__label14xt60 0.333906
Rw80 VSS VSS__label14xt64 0.333906
Rw81 VSS VSS__label14xt68 57.0805
Rw82 VSS VSS__label14xt72 0.333906
Rw83 VSS VSS__label14xt76 3.41302
Rw84 VSS VSS__label14xt80 57.0805
Rw85 VSS VSS__label14xt84 0.333906
Rw86 VSS VSS__label14xt88 57.0805
Rw87 VSS VSS__label14xt92 0.333906
Rw88 VSS VSS__label14xt96 57.0805
Rw89 VSS VSS__label14xt100 57.0805
Rw90 VSS VSS__label14xt104 0.333906
Rw91 VSS VSS__label14xt108 3.41302
Rw92 VSS VSS__label14xt112 3.41302
Rw93 VSS VSS__label14xt116 0.333906
Rw94 VSS VSS__label14xt120 3.41302
Rw95 VSS VSS__label14xt124 0.333906
Rw96 VSS VSS__label14xt128 57.0805
Rw97 VSS VSS__label14xt132 57.0805
Rw98 VSS VSS__label14xt136 3.41302
Rw99 VSS VSS__label14xt140 3.41302
Rw100 VSS VSS__label14xt144 0.333906
Rw101 VSS VSS__label14xt148 57.0805
Rw102 VSS VSS__label14xt152 3.41302
Rw103 VSS VSS__label14xt156 0.333906
Rw104 VSS VSS__label14xt160 3.41302
Rw105 VSS VSS__label14xt164 57.0805
Rw106 VSS VSS__label14xt165 3.41302
Rw107 VSS VSS__label14xt166 3.41302
Rw108 VSS VSS__label14xt167 57.0805
Rw109 VSS VSS__label14xt168 57.0805
Rw110 c0__a_331_836t5 c0__a_331_836t11 3.41302
Rw111 c0__a_331_836t5 c0__a_331_836t15 0.333906
Rw112 OUT OUT__label1xt9 3.41302
Rw113 OUT OUT__label1xt25 0.333906
Rw114 OUT OUT__label1xt85 0.333906
Rw115 OUT OUT__label1xt157 57.0805
Rw116 B0 B0__label3xt10 57.0805
Rw117 OUTB OUTB__label2xt13 3.41302
Rw118 OUTB OUTB__label2xt29 0.333906
Rw119 OUTB OUTB__label2xt49 0.333906
Rw120 OUTB OUTB__label2xt89 57.0805
Rw121 OUTB OUTB__label2xt161 57.0805
Rw122 BN0 BN0__label8xt14 57.0805
Rw123 c1__a_931_836t17 c1__a_931_836t21 3.41302
Rw124 c1__a_931_836t17 c1__a_931_836t27 57.0805
Rw125 c1__a_931_836t17 c1__a_931_836t31 0.333906
Rw126 B1 B1__label4xt26 57.0805
Rw127 BN1 BN1__label9xt30 3.41302
Rw128 c2__a_1531_836t33 c2__a_1531_836t37 57.0805
Rw129 c2__a_1531_836t33 c2__a_1531_836t41 0.333906
Rw130 c2__a_1531_836t33 c2__a_1531_836t45 0.333906
Rw131 c2__a_1531_836t33 c2__a_1531_836t51 57.0805
Rw132 BN2 BN2__label10xt50 0.333906
Rw133 c3__a_2131_836t53 c3__a_2131_836t57 0.333906
Rw134 c3__a_2131_836t53 c3__a_2131_836t61 0.333906
Rw135 c3__a_2131_836t53 c3__a_2131_836t65 3.41302
Rw136 c3__a_2131_836t53 c3__a_2131_836t69 3.41302
Rw137 c3__a_2131_836t53 c3__a_2131_836t73 3.41302
Rw138 c3__a_2131_836t53 c3__a_2131_836t77 3.41302
Rw139 c3__a_2131_836t53 c3__a_2131_836t81 3.41302
Rw140 c3__a_2131_836t53 c3__a_2131_836t87 57.0805
Rw141 c3__a_2131_836t53 c3__a_2131_836t91 0.333906
Rw142 B3 B3__label6xt86 3.41302
Rw143 BN3 BN3__label11xt90 3.41302
Rw144 c4__a_2731_836t93 c4__a_2731_836t97 3.41302
Rw145 c4__a_2731_836t93 c4__a_2731_836t101 57.0805
Rw146 c4__a_2731_836t93 c4__a_2731_836t105 0.333906
Rw147 c4__a_2731_836t93 c4__a_2731_836t109 0.333906
Rw148 c4__a_2731_836t93 c4__a_2731_836t113 0.333906
Rw149 c4__a_2731_836t93 c4__a_2731_836t117 57.0805
Rw150 c4__a_2731_836t93 c4__a_2731_836t121 57.0805
Rw151 c4__a_2731_836t93 c4__a_2731_836t125 3.41302
Rw152 c4__a_2731_836t93 c4__a_2731_836t129 0.333906
Rw153 c4__a_2731_836t93 c4__a_2731_836t133 0.333906
Rw154 c4__a_2731_836t93 c4__a_2731_836t137 3.41302
Rw155 c4__a_2731_836t93 c4__a_2731_836t141 57.0805
Rw156 c4__a_2731_836t93 c4__a_2731_836t145 57.0805
Rw157 c4__a_2731_836t93 c4__a_2731_836t149 3.41302
Rw158 c4__a_2731_836t93 c4__a_2731_836t153 0.333906
Rw159 c4__a_2731_836t93 c4__a_2731_836t159 57.0805
Rw160 c4__a_2731_836t93 c4__a_2731_836t163 0.333906
Rw161 B4 B4__label7xt158 0.333906
Rw162 BN4 BN4__label12xt162 57.0805
.ends
