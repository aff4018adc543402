v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference current, force and Kelvin sense} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 -100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -200 -70 0 0 {name=p_vss lab=vss}
C {ipin.sym} -200 -40 0 0 {name=p_vref lab=vref}
C {opin.sym} -200 -10 0 0 {name=p_nbias lab=nbias}
C {opin.sym} -200 20 0 0 {name=p_vset lab=vset}
C {opin.sym} -200 50 0 0 {name=p_vsense lab=vsense}
C {ipin.sym} -200 80 0 0 {name=p_gate lab=gate}
C {iopin.sym} -200 110 0 0 {name=p_in lab=in}
C {ipin.sym} -200 140 0 0 {name=p_sense_c lab=sense_c}
C {ipin.sym} -200 170 0 0 {name=p_sense_f lab=sense_f}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=20
L=1
nf=4
model=nfet_01v8
spiceprefix=X
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=t4}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {wide, weak inversion from 0.64 to 2.56 uA} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 150 0 0 {name=R1A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 120 0 0 {name=l101 sig_type=std_logic lab=t4}
C {lab_pin.sym} 0 180 0 0 {name=l102 sig_type=std_logic lab=r1m}
C {lab_pin.sym} -20 150 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 250 0 0 {name=R1B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l104 sig_type=std_logic lab=r1m}
C {lab_pin.sym} 0 280 0 0 {name=l105 sig_type=std_logic lab=t3}
C {lab_pin.sym} -20 250 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 350 0 0 {name=R2A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 320 0 0 {name=l107 sig_type=std_logic lab=t3}
C {lab_pin.sym} 0 380 0 0 {name=l108 sig_type=std_logic lab=r2m}
C {lab_pin.sym} -20 350 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 450 0 0 {name=R2B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 420 0 0 {name=l110 sig_type=std_logic lab=r2m}
C {lab_pin.sym} 0 480 0 0 {name=l111 sig_type=std_logic lab=t2}
C {lab_pin.sym} -20 450 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 550 0 0 {name=R3A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 520 0 0 {name=l113 sig_type=std_logic lab=t2}
C {lab_pin.sym} 0 580 0 0 {name=l114 sig_type=std_logic lab=r3m}
C {lab_pin.sym} -20 550 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 650 0 0 {name=R3B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 620 0 0 {name=l116 sig_type=std_logic lab=r3m}
C {lab_pin.sym} 0 680 0 0 {name=l117 sig_type=std_logic lab=t1}
C {lab_pin.sym} -20 650 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 750 0 0 {name=R4A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 720 0 0 {name=l119 sig_type=std_logic lab=t1}
C {lab_pin.sym} 0 780 0 0 {name=l120 sig_type=std_logic lab=r4m}
C {lab_pin.sym} -20 750 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 850 0 0 {name=R4B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 820 0 0 {name=l122 sig_type=std_logic lab=r4m}
C {lab_pin.sym} 0 880 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 850 0 0 {name=l124 sig_type=std_logic lab=vss}
T {two halves of 19.9 kOhm, 39.8 kOhm and 242 um^2 a segment} 90 130 0 0 0.2 0.2 {}
T {19.6 nA unit at tt (98 uV, 12.50 mV), centred between the full-scale margins} 90 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=R5A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l125 sig_type=std_logic lab=vref}
C {lab_pin.sym} 600 30 0 0 {name=l126 sig_type=std_logic lab=r5m}
C {lab_pin.sym} 580 0 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 100 0 0 {name=R5B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 70 0 0 {name=l128 sig_type=std_logic lab=r5m}
C {lab_pin.sym} 600 130 0 0 {name=l129 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 100 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 200 0 0 {name=R6A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l131 sig_type=std_logic lab=d1}
C {lab_pin.sym} 600 230 0 0 {name=l132 sig_type=std_logic lab=r6m}
C {lab_pin.sym} 580 200 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=R6B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l134 sig_type=std_logic lab=r6m}
C {lab_pin.sym} 600 330 0 0 {name=l135 sig_type=std_logic lab=d2}
C {lab_pin.sym} 580 300 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 400 0 0 {name=R7A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l137 sig_type=std_logic lab=d2}
C {lab_pin.sym} 600 430 0 0 {name=l138 sig_type=std_logic lab=r7m}
C {lab_pin.sym} 580 400 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 500 0 0 {name=R7B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 470 0 0 {name=l140 sig_type=std_logic lab=r7m}
C {lab_pin.sym} 600 530 0 0 {name=l141 sig_type=std_logic lab=d3}
C {lab_pin.sym} 580 500 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 600 0 0 {name=R8A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l143 sig_type=std_logic lab=d3}
C {lab_pin.sym} 600 630 0 0 {name=l144 sig_type=std_logic lab=r8m}
C {lab_pin.sym} 580 600 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 700 0 0 {name=R8B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 670 0 0 {name=l146 sig_type=std_logic lab=r8m}
C {lab_pin.sym} 600 730 0 0 {name=l147 sig_type=std_logic lab=d4}
C {lab_pin.sym} 580 700 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 800 0 0 {name=R9A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l149 sig_type=std_logic lab=d4}
C {lab_pin.sym} 600 830 0 0 {name=l150 sig_type=std_logic lab=r9m}
C {lab_pin.sym} 580 800 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 900 0 0 {name=R9B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l152 sig_type=std_logic lab=r9m}
C {lab_pin.sym} 600 930 0 0 {name=l153 sig_type=std_logic lab=d5}
C {lab_pin.sym} 580 900 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1000 0 0 {name=R10A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 970 0 0 {name=l155 sig_type=std_logic lab=d5}
C {lab_pin.sym} 600 1030 0 0 {name=l156 sig_type=std_logic lab=r10m}
C {lab_pin.sym} 580 1000 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1100 0 0 {name=R10B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1070 0 0 {name=l158 sig_type=std_logic lab=r10m}
C {lab_pin.sym} 600 1130 0 0 {name=l159 sig_type=std_logic lab=d6}
C {lab_pin.sym} 580 1100 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1200 0 0 {name=R11A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=l161 sig_type=std_logic lab=d6}
C {lab_pin.sym} 600 1230 0 0 {name=l162 sig_type=std_logic lab=r11m}
C {lab_pin.sym} 580 1200 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1300 0 0 {name=R11B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1270 0 0 {name=l164 sig_type=std_logic lab=r11m}
C {lab_pin.sym} 600 1330 0 0 {name=l165 sig_type=std_logic lab=d7}
C {lab_pin.sym} 580 1300 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1400 0 0 {name=R12A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1370 0 0 {name=l167 sig_type=std_logic lab=d7}
C {lab_pin.sym} 600 1430 0 0 {name=l168 sig_type=std_logic lab=r12m}
C {lab_pin.sym} 580 1400 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1500 0 0 {name=R12B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1470 0 0 {name=l170 sig_type=std_logic lab=r12m}
C {lab_pin.sym} 600 1530 0 0 {name=l171 sig_type=std_logic lab=d8}
C {lab_pin.sym} 580 1500 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1600 0 0 {name=R13A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1570 0 0 {name=l173 sig_type=std_logic lab=d8}
C {lab_pin.sym} 600 1630 0 0 {name=l174 sig_type=std_logic lab=r13m}
C {lab_pin.sym} 580 1600 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1700 0 0 {name=R13B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1670 0 0 {name=l176 sig_type=std_logic lab=r13m}
C {lab_pin.sym} 600 1730 0 0 {name=l177 sig_type=std_logic lab=d9}
C {lab_pin.sym} 580 1700 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1800 0 0 {name=R14A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1770 0 0 {name=l179 sig_type=std_logic lab=d9}
C {lab_pin.sym} 600 1830 0 0 {name=l180 sig_type=std_logic lab=r14m}
C {lab_pin.sym} 580 1800 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1900 0 0 {name=R14B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1870 0 0 {name=l182 sig_type=std_logic lab=r14m}
C {lab_pin.sym} 600 1930 0 0 {name=l183 sig_type=std_logic lab=d10}
C {lab_pin.sym} 580 1900 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 2000 0 0 {name=R15A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1970 0 0 {name=l185 sig_type=std_logic lab=d10}
C {lab_pin.sym} 600 2030 0 0 {name=l186 sig_type=std_logic lab=r15m}
C {lab_pin.sym} 580 2000 0 0 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 2100 0 0 {name=R15B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 2070 0 0 {name=l188 sig_type=std_logic lab=r15m}
C {lab_pin.sym} 600 2130 0 0 {name=l189 sig_type=std_logic lab=vset}
C {lab_pin.sym} 580 2100 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 2200 0 0 {name=R16A
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 2170 0 0 {name=l191 sig_type=std_logic lab=vset}
C {lab_pin.sym} 600 2230 0 0 {name=l192 sig_type=std_logic lab=r16m}
C {lab_pin.sym} 580 2200 0 0 {name=l193 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 2300 0 0 {name=R16B
L=85.35
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 2270 0 0 {name=l194 sig_type=std_logic lab=r16m}
C {lab_pin.sym} 600 2330 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2300 0 0 {name=l196 sig_type=std_logic lab=vss}
T {halves of the string unit, 11 units above vset and one below} 690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=R17A
L=81.22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l197 sig_type=std_logic lab=vref}
C {lab_pin.sym} 900 30 0 0 {name=l198 sig_type=std_logic lab=r17m1}
C {lab_pin.sym} 880 0 0 0 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 100 0 0 {name=R17B
L=81.22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 70 0 0 {name=l200 sig_type=std_logic lab=r17m1}
C {lab_pin.sym} 900 130 0 0 {name=l201 sig_type=std_logic lab=r17m2}
C {lab_pin.sym} 880 100 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 200 0 0 {name=R17C
L=81.22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l203 sig_type=std_logic lab=r17m2}
C {lab_pin.sym} 900 230 0 0 {name=l204 sig_type=std_logic lab=r17m3}
C {lab_pin.sym} 880 200 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 300 0 0 {name=R17D
L=81.22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 270 0 0 {name=l206 sig_type=std_logic lab=r17m3}
C {lab_pin.sym} 900 330 0 0 {name=l207 sig_type=std_logic lab=r17m4}
C {lab_pin.sym} 880 300 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 400 0 0 {name=R17E
L=81.22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 370 0 0 {name=l209 sig_type=std_logic lab=r17m4}
C {lab_pin.sym} 900 430 0 0 {name=l210 sig_type=std_logic lab=r17m5}
C {lab_pin.sym} 880 400 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 500 0 0 {name=R17F
L=81.22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 470 0 0 {name=l212 sig_type=std_logic lab=r17m5}
C {lab_pin.sym} 900 530 0 0 {name=l213 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 880 500 0 0 {name=l214 sig_type=std_logic lab=vss}
T {six straight stripes of 81.22 um, equal to one of 490 um with its ends} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=M2
W=1
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 320 0 1 {name=l16 sig_type=std_logic lab=t1}
C {lab_pin.sym} 280 350 0 0 {name=l17 sig_type=std_logic lab=sense_c}
C {lab_pin.sym} 320 380 0 1 {name=l18 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 320 350 0 1 {name=l19 sig_type=std_logic lab=vss}
T {no DC current, small for low capacitance} 390 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M3
W=1
L=0.5
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 120 0 1 {name=l20 sig_type=std_logic lab=t4}
C {lab_pin.sym} 280 150 0 0 {name=l21 sig_type=std_logic lab=sense_f}
C {lab_pin.sym} 320 180 0 1 {name=l22 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 320 150 0 1 {name=l23 sig_type=std_logic lab=vss}
T {same as M2} 390 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=M4
W=2
L=4
nf=1
model=nfet_01v8
spiceprefix=X
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 720 0 1 {name=l63 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 880 750 0 0 {name=l64 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 780 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 750 0 1 {name=l66 sig_type=std_logic lab=vss}
T {1 uA, copied by the OTA and the mirror sink} 990 730 0 0 0.2 0.2 {}
