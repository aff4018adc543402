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
C {sky130_fd_pr/res_high_po_1p41.sym} 0 150 0 0 {name=R1
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 120 0 0 {name=l4 sig_type=std_logic lab=t4}
C {lab_pin.sym} 0 180 0 0 {name=l5 sig_type=std_logic lab=t3}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=vss}
T {39.8 kOhm with its ends, 242 um^2 for matching} 90 130 0 0 0.2 0.2 {}
T {19.6 nA unit at tt (98 uV, 12.50 mV), centred between the full-scale margins} 90 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 250 0 0 {name=R2
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l7 sig_type=std_logic lab=t3}
C {lab_pin.sym} 0 280 0 0 {name=l8 sig_type=std_logic lab=t2}
C {lab_pin.sym} -20 250 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 350 0 0 {name=R3
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 320 0 0 {name=l10 sig_type=std_logic lab=t2}
C {lab_pin.sym} 0 380 0 0 {name=l11 sig_type=std_logic lab=t1}
C {lab_pin.sym} -20 350 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 450 0 0 {name=R4
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 420 0 0 {name=l13 sig_type=std_logic lab=t1}
C {lab_pin.sym} 0 480 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 450 0 0 {name=l15 sig_type=std_logic lab=vss}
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
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=R5
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l24 sig_type=std_logic lab=vref}
C {lab_pin.sym} 600 30 0 0 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {string unit, 11 above vset and one below} 690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 100 0 0 {name=R6
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 70 0 0 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 600 130 0 0 {name=l28 sig_type=std_logic lab=d2}
C {lab_pin.sym} 580 100 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 200 0 0 {name=R7
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 600 230 0 0 {name=l31 sig_type=std_logic lab=d3}
C {lab_pin.sym} 580 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=R8
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l33 sig_type=std_logic lab=d3}
C {lab_pin.sym} 600 330 0 0 {name=l34 sig_type=std_logic lab=d4}
C {lab_pin.sym} 580 300 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 400 0 0 {name=R9
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l36 sig_type=std_logic lab=d4}
C {lab_pin.sym} 600 430 0 0 {name=l37 sig_type=std_logic lab=d5}
C {lab_pin.sym} 580 400 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 500 0 0 {name=R10
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 470 0 0 {name=l39 sig_type=std_logic lab=d5}
C {lab_pin.sym} 600 530 0 0 {name=l40 sig_type=std_logic lab=d6}
C {lab_pin.sym} 580 500 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 600 0 0 {name=R11
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l42 sig_type=std_logic lab=d6}
C {lab_pin.sym} 600 630 0 0 {name=l43 sig_type=std_logic lab=d7}
C {lab_pin.sym} 580 600 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 700 0 0 {name=R12
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 670 0 0 {name=l45 sig_type=std_logic lab=d7}
C {lab_pin.sym} 600 730 0 0 {name=l46 sig_type=std_logic lab=d8}
C {lab_pin.sym} 580 700 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 800 0 0 {name=R13
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l48 sig_type=std_logic lab=d8}
C {lab_pin.sym} 600 830 0 0 {name=l49 sig_type=std_logic lab=d9}
C {lab_pin.sym} 580 800 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 900 0 0 {name=R14
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l51 sig_type=std_logic lab=d9}
C {lab_pin.sym} 600 930 0 0 {name=l52 sig_type=std_logic lab=d10}
C {lab_pin.sym} 580 900 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1000 0 0 {name=R15
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 970 0 0 {name=l54 sig_type=std_logic lab=d10}
C {lab_pin.sym} 600 1030 0 0 {name=l55 sig_type=std_logic lab=vset}
C {lab_pin.sym} 580 1000 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1100 0 0 {name=R16
L=171.8
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1070 0 0 {name=l57 sig_type=std_logic lab=vset}
C {lab_pin.sym} 600 1130 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1100 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=R17
L=490
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l60 sig_type=std_logic lab=vref}
C {lab_pin.sym} 900 30 0 0 {name=l61 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 880 0 0 0 {name=l62 sig_type=std_logic lab=vss}
T {488.5 kOhm, 1 uA into M4} 990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M4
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
C {lab_pin.sym} 920 120 0 1 {name=l63 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 880 150 0 0 {name=l64 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 180 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 150 0 1 {name=l66 sig_type=std_logic lab=vss}
T {1 uA, copied by the OTA and the mirror sink} 990 130 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=C_wire_gate m=1 value=20f}
C {lab_pin.sym} 1200 -30 0 0 {name=l67 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 30 0 0 {name=l68 sig_type=std_logic lab=vss}
C {capa.sym} 1200 100 0 0 {name=C_wire_t4 m=1 value=20f}
C {lab_pin.sym} 1200 70 0 0 {name=l69 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1200 130 0 0 {name=l70 sig_type=std_logic lab=vss}
C {capa.sym} 1200 200 0 0 {name=C_wire_vsense m=1 value=30f}
C {lab_pin.sym} 1200 170 0 0 {name=l71 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1200 230 0 0 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 1200 300 0 0 {name=C_wire_vset m=1 value=30f}
C {lab_pin.sym} 1200 270 0 0 {name=l73 sig_type=std_logic lab=vset}
C {lab_pin.sym} 1200 330 0 0 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 1200 400 0 0 {name=C_wire_nbias m=1 value=50f}
C {lab_pin.sym} 1200 370 0 0 {name=l75 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1200 430 0 0 {name=l76 sig_type=std_logic lab=vss}
