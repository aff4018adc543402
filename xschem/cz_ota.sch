v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 -100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -200 -70 0 0 {name=p_vss lab=vss}
C {ipin.sym} -200 -40 0 0 {name=p_inp lab=inp}
C {ipin.sym} -200 -10 0 0 {name=p_inn lab=inn}
C {opin.sym} -200 20 0 0 {name=p_out lab=out}
C {ipin.sym} -200 50 0 0 {name=p_nbias lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} -600 400 0 0 {name=M9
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
C {lab_pin.sym} -580 370 0 1 {name=l0 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -620 400 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -580 430 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 400 0 1 {name=l3 sig_type=std_logic lab=vss}
T {copy of the nbias diode, 1 uA} -510 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M8
W=8
L=4
nf=2
model=pfet_01v8
spiceprefix=X
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {1 uA in two 4 um fingers, the unit of M5 and M7} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5
W=80
L=4
nf=20
model=pfet_01v8
spiceprefix=X
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 30 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {20 units, 10 uA tail} 890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1
W=240
L=4
nf=24
model=pfet_01v8
spiceprefix=X
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 230 0 1 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 200 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {960 um^2 against flicker, W/L of 60 for weak inversion at 5 uA} 90 180 0 0 0.2 0.2 {}
T {not lvt, which leaves 0.15 V of headroom at ff_hot} 90 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M2
W=240
L=4
nf=24
model=pfet_01v8
spiceprefix=X
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 1 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 200 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 820 230 0 1 {name=l18 sig_type=std_logic lab=n2}
C {lab_pin.sym} 820 200 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {matches M1} 890 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M3
W=120
L=2
nf=24
model=nfet_01v8_lvt
spiceprefix=X
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l20 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 430 0 1 {name=l22 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 400 0 1 {name=l23 sig_type=std_logic lab=vss}
T {lvt and wide for weak inversion, so gm R of R3 is about 2.4} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=M4
W=120
L=2
nf=24
model=nfet_01v8_lvt
spiceprefix=X
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 370 0 1 {name=l24 sig_type=std_logic lab=n2}
C {lab_pin.sym} 780 400 0 0 {name=l25 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 430 0 1 {name=l26 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 400 0 1 {name=l27 sig_type=std_logic lab=vss}
T {matches M3} 890 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 530 0 0 {name=R3
L=86
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 500 0 0 {name=l28 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 560 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 530 0 0 {name=l30 sig_type=std_logic lab=vss}
T {20 kOhm, 0.1 V at 5 uA} 110 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 820 530 0 0 {name=R4
L=86
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 500 0 0 {name=l31 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 560 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 530 0 0 {name=l33 sig_type=std_logic lab=vss}
T {matches R3} 910 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=M6
W=60
L=2
nf=12
model=nfet_01v8_lvt
spiceprefix=X
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 370 0 1 {name=l34 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 400 0 0 {name=l35 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1620 430 0 1 {name=l36 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1620 400 0 1 {name=l37 sig_type=std_logic lab=vss}
T {half of M4 at half its current} 1690 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1620 530 0 0 {name=R5
L=86
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1620 500 0 0 {name=l38 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1620 560 0 0 {name=l39 sig_type=std_logic lab=s6b}
C {lab_pin.sym} 1600 530 0 0 {name=l40 sig_type=std_logic lab=vss}
T {two R3 units in series, so M6 runs at the Vgs of M3} 1710 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1620 630 0 0 {name=R6
L=86
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1620 600 0 0 {name=l41 sig_type=std_logic lab=s6b}
C {lab_pin.sym} 1620 660 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 630 0 0 {name=l43 sig_type=std_logic lab=vss}
T {as R5} 1710 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M7
W=20
L=4
nf=5
model=pfet_01v8
spiceprefix=X
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1620 30 0 1 {name=l46 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 0 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {5 units, 2.5 uA, a quarter of the tail} 1690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2400 150 0 0 {name=R1
L=345
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 120 0 0 {name=l48 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2400 180 0 0 {name=l49 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2380 150 0 0 {name=l50 sig_type=std_logic lab=vss}
T {80 kOhm, above 1/gm of the degenerated M6} 2490 130 0 0 0.2 0.2 {}
T {zero near the fine crossover, tracks R5 and R6} 2490 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l51 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2400 330 0 0 {name=l52 sig_type=std_logic lab=out}
T {16 pF in four equal plates} 2490 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=C2 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l53 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2400 430 0 0 {name=l54 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 500 0 0 {name=C3 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l55 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2400 530 0 0 {name=l56 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=C4 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l57 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2400 630 0 0 {name=l58 sig_type=std_logic lab=out}
