* idac_n5 as an rc extraction with the cell nets labelled C0 to C4, written for tests/idac_cells.test
.subckt idac_n5 G OUT OUTB B0 B1 B2 B3 B4 BN0 BN1 BN2 BN3 BN4 S VSS
X31 C4__label19xt125 G__label0xt126 S__label13xt127 VSS__label14xt128 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X21 C3__label18xt85 G__label0xt86 S__label13xt87 VSS__label14xt88 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X24 C4__label19xt97 G__label0xt98 S__label13xt99 VSS__label14xt100 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X19 C3__label18xt77 G__label0xt78 S__label13xt79 VSS__label14xt80 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X9 C2__label17xt37 G__label0xt38 S__label13xt39 VSS__label14xt40 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X1 C0__label15xt5 G__label0xt6 S__label13xt7 VSS__label14xt8 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X26 C4__label19xt105 G__label0xt106 S__label13xt107 VSS__label14xt108 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X3 OUTB__label2xt13 BN0__label8xt14 C0__label15xt15 VSS__label14xt16 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X37 C4__label19xt149 G__label0xt150 S__label13xt151 VSS__label14xt152 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X0 G__label0xt1 G__label0xt2 S__label13xt3 VSS__label14xt4 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X33 C4__label19xt133 G__label0xt134 S__label13xt135 VSS__label14xt136 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X4 C1__label16xt17 G__label0xt18 S__label13xt19 VSS__label14xt20 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X38 C4__label19xt153 G__label0xt154 S__label13xt155 VSS__label14xt156 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X34 C4__label19xt137 G__label0xt138 S__label13xt139 VSS__label14xt140 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X41 OUTB__label2xt165 BN4__label12xt166 C4__label19xt167 VSS__label14xt168 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X12 OUT__label1xt49 B2__label5xt50 C2__label17xt51 VSS__label14xt52 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X30 C4__label19xt121 G__label0xt122 S__label13xt123 VSS__label14xt124 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X15 C3__label18xt61 G__label0xt62 S__label13xt63 VSS__label14xt64 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X17 C3__label18xt69 G__label0xt70 S__label13xt71 VSS__label14xt72 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X11 C2__label17xt45 G__label0xt46 S__label13xt47 VSS__label14xt48 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X27 C4__label19xt109 G__label0xt110 S__label13xt111 VSS__label14xt112 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X25 C4__label19xt101 G__label0xt102 S__label13xt103 VSS__label14xt104 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X35 C4__label19xt141 G__label0xt142 S__label13xt143 VSS__label14xt144 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X39 C4__label19xt157 G__label0xt158 S__label13xt159 VSS__label14xt160 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X14 C3__label18xt57 G__label0xt58 S__label13xt59 VSS__label14xt60 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X36 C4__label19xt145 G__label0xt146 S__label13xt147 VSS__label14xt148 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X22 OUT__label1xt89 B3__label6xt90 C3__label18xt91 VSS__label14xt92 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X7 OUTB__label2xt29 BN1__label9xt30 C1__label16xt31 VSS__label14xt32 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X2 OUT__label1xt9 B0__label3xt10 C0__label15xt11 VSS__label14xt12 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X40 OUT__label1xt161 B4__label7xt162 C4__label19xt163 VSS__label14xt164 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X32 C4__label19xt129 G__label0xt130 S__label13xt131 VSS__label14xt132 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X29 C4__label19xt117 G__label0xt118 S__label13xt119 VSS__label14xt120 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X16 C3__label18xt65 G__label0xt66 S__label13xt67 VSS__label14xt68 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X20 C3__label18xt81 G__label0xt82 S__label13xt83 VSS__label14xt84 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X6 OUT__label1xt25 B1__label4xt26 C1__label16xt27 VSS__label14xt28 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X42 VSS__label14xt169 VSS__label14xt170 VSS__label14xt171 VSS__label14xt172 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X28 C4__label19xt113 G__label0xt114 S__label13xt115 VSS__label14xt116 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X8 C2__label17xt33 G__label0xt34 S__label13xt35 VSS__label14xt36 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X23 OUTB__label2xt93 BN3__label11xt94 C3__label18xt95 VSS__label14xt96 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X10 C2__label17xt41 G__label0xt42 S__label13xt43 VSS__label14xt44 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X18 C3__label18xt73 G__label0xt74 S__label13xt75 VSS__label14xt76 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
X13 OUTB__label2xt53 BN2__label10xt54 C2__label17xt55 VSS__label14xt56 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=0.5
X5 C1__label16xt21 G__label0xt22 S__label13xt23 VSS__label14xt24 sky130_fd_pr__nfet_01v8_lvt ad=0.345 pd=2.69 as=0.345 ps=2.69 w=1 l=4
Rw0 G G__label0xt1 57.0805
Rw1 G G__label0xt2 0.333906
Rw2 G G__label0xt6 57.0805
Rw3 G G__label0xt18 0.333906
Rw4 G G__label0xt22 3.41302
Rw5 G G__label0xt34 0.333906
Rw6 G G__label0xt38 0.333906
Rw7 G G__label0xt42 57.0805
Rw8 G G__label0xt46 0.333906
Rw9 G G__label0xt58 57.0805
Rw10 G G__label0xt62 57.0805
Rw11 G G__label0xt66 3.41302
Rw12 G G__label0xt70 0.333906
Rw13 G G__label0xt74 0.333906
Rw14 G G__label0xt78 0.333906
Rw15 G G__label0xt82 57.0805
Rw16 G G__label0xt86 57.0805
Rw17 G G__label0xt98 3.41302
Rw18 G G__label0xt102 3.41302
Rw19 G G__label0xt106 0.333906
Rw20 G G__label0xt110 57.0805
Rw21 G G__label0xt114 3.41302
Rw22 G G__label0xt118 57.0805
Rw23 G G__label0xt122 57.0805
Rw24 G G__label0xt126 57.0805
Rw25 G G__label0xt130 0.333906
Rw26 G G__label0xt134 3.41302
Rw27 G G__label0xt138 3.41302
Rw28 G G__label0xt142 0.333906
Rw29 G G__label0xt146 3.41302
Rw30 G G__label0xt150 57.0805
Rw31 G G__label0xt154 0.333906
Rw32 G G__label0xt158 57.0805
Rw33 S S__label13xt3 3.41302
Rw34 S S__label13xt7 3.41302
Rw35 S S__label13xt19 0.333906
Rw36 S S__label13xt23 57.0805
Rw37 S S__label13xt35 57.0805
Rw38 S S__label13xt39 57.0805
Rw39 S S__label13xt43 3.41302
Rw40 S S__label13xt47 57.0805
Rw41 S S__label13xt59 0.333906
Rw42 S S__label13xt63 57.0805
Rw43 S S__label13xt67 3.41302
Rw44 S S__label13xt71 3.41302
Rw45 S S__label13xt75 57.0805
Rw46 S S__label13xt79 3.41302
Rw47 S S__label13xt83 57.0805
Rw48 S S__label13xt87 57.0805
Rw49 S S__label13xt99 0.333906
Rw50 S S__label13xt103 0.333906
Rw51 S S__label13xt107 57.0805
Rw52 S S__label13xt111 57.0805
Rw53 S S__label13xt115 57.0805
Rw54 S S__label13xt119 57.0805
Rw55 S S__label13xt123 0.333906
Rw56 S S__label13xt127 0.333906
Rw57 S S__label13xt131 0.333906
Rw58 S S__label13xt135 3.41302
Rw59 S S__label13xt139 0.333906
Rw60 S S__label13xt143 0.333906
Rw61 S S__label13xt147 3.41302
Rw62 S S__label13xt151 0.333906
Rw63 S S__label13xt155 57.0805
Rw64 S S__label13xt159 0.333906
Rw65 VSS VSS__label14xt4 0.333906
Rw66 VSS VSS__label14xt8 3.41302
Rw67 VSS VSS__label14xt12 57.0805
Rw68 VSS VSS__label14xt16 57.0805
Rw69 VSS VSS__label14xt20 0.333906
Rw70 VSS VSS__label14xt24 3.41302
Rw71 VSS VSS__label14xt28 0.333906
Rw72 VSS VSS__label14xt32 57.0805
Rw73 VSS VSS__label14xt36 57.0805
Rw74 VSS VSS__label14xt40 3.41302
Rw75 VSS VSS__label14xt44 3.41302
Rw76 VSS VSS__label14xt48 0.333906
Rw77 VSS VSS__label14xt52 0.333906
Rw78 VSS VSS__label14xt56 3.41302
Rw79 VSS VSS__label14xt60 3.41302
Rw80 VSS VSS__label14xt64 57.0805
Rw81 VSS VSS__label14xt68 3.41302
Rw82 VSS VSS__label14xt72 3.41302
Rw83 VSS VSS__label14xt76 3.41302
Rw84 VSS VSS__label14xt80 0.333906
Rw85 VSS VSS__label14xt84 0.333906
Rw86 VSS VSS__label14xt88 3.41302
Rw87 VSS VSS__label14xt92 57.0805
Rw88 VSS VSS__label14xt96 3.41302
Rw89 VSS VSS__label14xt100 57.0805
Rw90 VSS VSS__label14xt104 57.0805
Rw91 VSS VSS__label14xt108 57.0805
Rw92 VSS VSS__label14xt112 57.0805
Rw93 VSS VSS__label14xt116 57.0805
Rw94 VSS VSS__label14xt120 3.41302
Rw95 VSS VSS__label14xt124 3.41302
Rw96 VSS VSS__label14xt128 0.333906
Rw97 VSS VSS__label14xt132 0.333906
Rw98 VSS VSS__label14xt136 57.0805
Rw99 VSS VSS__label14xt140 57.0805
Rw100 VSS VSS__label14xt144 57.0805
Rw101 VSS VSS__label14xt148 0.333906
Rw102 VSS VSS__label14xt152 57.0805
Rw103 VSS VSS__label14xt156 0.333906
Rw104 VSS VSS__label14xt160 3.41302
Rw105 VSS VSS__label14xt164 0.333906
Rw106 VSS VSS__label14xt168 0.333906
Rw107 VSS VSS__label14xt169 3.41302
Rw108 VSS VSS__label14xt170 3.41302
Rw109 VSS VSS__label14xt171 3.41302
Rw110 VSS VSS__label14xt172 0.333906
Rw111 C0__label15xt5 C0__label15xt11 3.41302
Rw112 C0__label15xt5 C0__label15xt15 0.333906
Rw113 OUT OUT__label1xt9 0.333906
Rw114 OUT OUT__label1xt25 3.41302
Rw115 OUT OUT__label1xt49 0.333906
Rw116 OUT OUT__label1xt89 3.41302
Rw117 OUT OUT__label1xt161 3.41302
Rw118 B0 B0__label3xt10 0.333906
Rw119 OUTB OUTB__label2xt13 3.41302
Rw120 OUTB OUTB__label2xt29 3.41302
Rw121 OUTB OUTB__label2xt53 0.333906
Rw122 OUTB OUTB__label2xt93 0.333906
Rw123 OUTB OUTB__label2xt165 3.41302
Rw124 BN0 BN0__label8xt14 0.333906
Rw125 C1__label16xt17 C1__label16xt21 0.333906
Rw126 C1__label16xt17 C1__label16xt27 0.333906
Rw127 C1__label16xt17 C1__label16xt31 57.0805
Rw128 B1 B1__label4xt26 0.333906
Rw129 BN1 BN1__label9xt30 3.41302
Rw130 C2__label17xt33 C2__label17xt37 57.0805
Rw131 C2__label17xt33 C2__label17xt41 0.333906
Rw132 C2__label17xt33 C2__label17xt45 0.333906
Rw133 C2__label17xt33 C2__label17xt51 57.0805
Rw134 C2__label17xt33 C2__label17xt55 0.333906
Rw135 B2 B2__label5xt50 0.333906
Rw136 BN2 BN2__label10xt54 57.0805
Rw137 C3__label18xt57 C3__label18xt61 3.41302
Rw138 C3__label18xt57 C3__label18xt65 0.333906
Rw139 C3__label18xt57 C3__label18xt69 0.333906
Rw140 C3__label18xt57 C3__label18xt73 0.333906
Rw141 C3__label18xt57 C3__label18xt77 57.0805
Rw142 C3__label18xt57 C3__label18xt81 57.0805
Rw143 C3__label18xt57 C3__label18xt85 0.333906
Rw144 C3__label18xt57 C3__label18xt91 3.41302
Rw145 C3__label18xt57 C3__label18xt95 3.41302
Rw146 B3 B3__label6xt90 57.0805
Rw147 BN3 BN3__label11xt94 57.0805
Rw148 C4__label19xt97 C4__label19xt101 3.41302
Rw149 C4__label19xt97 C4__label19xt105 57.0805
Rw150 C4__label19xt97 C4__label19xt109 3.41302
Rw151 C4__label19xt97 C4__label19xt113 57.0805
Rw152 C4__label19xt97 C4__label19xt117 57.0805
Rw153 C4__label19xt97 C4__label19xt121 3.41302
Rw154 C4__label19xt97 C4__label19xt125 3.41302
Rw155 C4__label19xt97 C4__label19xt129 3.41302
Rw156 C4__label19xt97 C4__label19xt133 3.41302
Rw157 C4__label19xt97 C4__label19xt137 0.333906
Rw158 C4__label19xt97 C4__label19xt141 3.41302
Rw159 C4__label19xt97 C4__label19xt145 3.41302
Rw160 C4__label19xt97 C4__label19xt149 3.41302
Rw161 C4__label19xt97 C4__label19xt153 3.41302
Rw162 C4__label19xt97 C4__label19xt157 3.41302
Rw163 C4__label19xt97 C4__label19xt163 57.0805
Rw164 C4__label19xt97 C4__label19xt167 0.333906
Rw165 B4 B4__label7xt162 3.41302
Rw166 BN4 BN4__label12xt166 3.41302
.ends
